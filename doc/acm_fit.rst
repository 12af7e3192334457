.. ----------------------------------------------------------------------------
.. acm_fit.rst  ACM fit of the unit devices
.. ----------------------------------------------------------------------------

===========================
ACM fit of the unit devices
===========================

1. Method
=========

``wakref fit`` extracts the ACM parameters I_SQ, n and V_T of the unit
``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` at every process corner and at every
temperature of ``designs/fit.toml``, and then V0 and k_VT from the straight
line of equation (8) of "Nanopower, Sub-1 V, CMOS Voltage References with
Digitally-Trimmable Temperature Coefficient". The geometry is that of the unit
tables of ``designs/vref.toml``.

Each device and corner is one ngspice run on the kit's combined library. The
run sweeps V_G from 0 to 1.2 V at a drain-source voltage of 1 V in magnitude, with source and bulk grounded,
once per temperature, and writes one sweep file per temperature. The runs go to
a fixed number of worker processes, each in its own folder under
``build/fit`` and with one ngspice thread.

Each sweep is fitted by least squares of the logarithm of the current to
equations (1), (3) and (4) in saturation, with I_SQ, n and V_T free. The fit
starts from the gm/I_D point at i_f = 3 and is repeated with the window of
inversion levels taken from the fitted model, so the points used are those
whose fitted i_f lies inside the window of ``designs/fit.toml``. The residual
is the relative error of the fitted current against the simulated current over
that window, reported as the median over temperatures and as the worst point.
V0 and k_VT come from the least-squares line of V_T against T/T_R. The
coefficient of a quadratic fit of V_T(T) is reported beside them, because the
line of equation (8) leaves it out and it sets the floor of the trimmed TC.

A full-curve fit is used rather than the gm/I_D point alone, because a single
point fixes n from the weak-inversion slope only, whereas the reference runs
its devices from weak inversion (M2 near i_f = 0.01) to moderate inversion
(M_V near i_f = 35). The window is set to that range, from 0.01 to 40.

2. Results
==========

The fitted parameters, the residuals, the wall time and the ngspice run count
are written by ``wakref fit`` to ``runs/fit/README.md``, beside one TOML file
per device and corner and one plot per device. At tt the ``nfet_01v8_lvt``
unit has I_SQ = 224 nA and n = 1.41 at 30 °C, V0 = 621.9 mV and
k_VT = -139.9 mV, with a median residual of 1.3 % and a worst point of 10.5 %
near the ends of the window (``runs/fit/nfet_01v8_lvt-tt.toml``). The whole
fit of 10 runs took 23.4 s on two workers.

I_SQ at tt and 30 °C is compared in the tests with a separate simulation of
the unit at V_G = V_T, where equation (3) gives i_f = 3 and so
I_D = 3 S I_SQ. The two agree within 2 %, 224.0 nA against 219.7 nA (``tests/test_fit.py``).

3. Sensitivity to the window
============================

Because n of the real device falls with the inversion level, a constant-n
model fitted over different windows gives different k_VT and n, and the
zero-TC level of equation (11) moves with them. ``runs/fit/window_study.py``
refits the tt sweeps over several windows and compares the level of
equation (11) with the level at which a unit diode, fed by i_F S I_SQ(T) of the
same fit, has zero slope at 27 °C. The results are in
``runs/fit/window_study.md``. Over windows from 0.01 to 10 up to 3 to 60 the
predicted level runs from 11 to 68, and the chosen window predicts 19.7 where
the unit diode gives 26.9. The comparison with the real current source and the
chain M_V, which sizing relies on, is the zero-TC check of the sizing step,
and the window may be revised by it.
