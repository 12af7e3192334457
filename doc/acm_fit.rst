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
Digitally-Trimmable Temperature Coefficient". Only W and L are taken from the
unit tables of ``designs/vref.toml``, 4/8.5 µm for the NMOS unit M_U and
0.8/20 µm for the PMOS mirror unit, and the device is the one named in
``designs/fit.toml``. The mirror is built from standard-threshold
``pfet_01v8`` units (``doc/vref.rst``, Section 1), but the PMOS fit stays on
``pfet_01v8_lvt`` at that geometry, as *wakref architecture*, Section 3.1,
asks. The sizing uses the NMOS fit only.

Each device and corner is one ngspice run on the kit's combined library. The
run sweeps V_G from 0 to 1.2 V in 5 mV steps at a drain-source voltage of 1 V
in magnitude, with source and bulk grounded, once per temperature from -20 to
80 °C in 10 °C steps, and writes one sweep file per temperature. The runs go
to a fixed number of worker processes, each in its own folder under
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
its devices from weak inversion (M1 and M2 at i_f of 0.04 and 0.005) to
moderate inversion (M_V from 15.6 to 24.8 over the trim range). The window
runs from 0.01 to 20.

2. Results
==========

The fitted parameters and the residuals are written by ``wakref fit`` to
``runs/fit/README.md``, beside one TOML file per device and corner and one plot
per device. The wall time changes from run to run, so it is written only on
request, by ``wakref fit --benchmark runs/fit/benchmark.md``. The whole fit of
10 runs took 18.2 s on two workers with two cores in that run (``taskset -c 2,3``).
The parameters of both units at tt are given in the following table, with I_SQ
and n at 30 °C.

=======================  =================  =================
parameter                ``nfet_01v8_lvt``  ``pfet_01v8_lvt``
=======================  =================  =================
unit W/L                 4/8.5 µm           0.8/20 µm
I_SQ                     209.2 nA           60.4 nA
n                        1.386              1.858
V0                       611.9 mV           1125.3 mV
k_VT                     -139.4 mV          -629.0 mV
quadratic term of V_T    1.082 µV/K²        3.335 µV/K²
residual, median         1.95 %             1.74 %
residual, worst point    12.23 %            8.98 %
=======================  =================  =================

I_SQ of the NMOS unit at tt and 30 °C is compared in ``tests/test_fit.py``
with a separate simulation of the unit at V_G = V_T, where equation (3) gives
i_f = 3 and so I_D = 3 S I_SQ. The test prints 209.2 nA fitted against
203.7 nA from that current, 2.7 % apart, and allows 10 %.

3. Sensitivity to the window
============================

Because n of the real device falls with the inversion level, a constant-n
model fitted over different windows gives different k_VT and n, and the
zero-TC level of equation (11) moves with them. ``runs/fit/window_study.py``
refits the tt sweeps of the NMOS unit over several windows and compares the
level of equation (11) with the level at which a unit diode, fed by
i_F S I_SQ(T) of the same fit, has zero slope at 27 °C. Its results, written
to ``runs/fit/window_study.md``, are given in the following table.

============  ==================  ======  ==========  ==============  =========  ===============
window        I_SQ, 27 °C (nA)    n       k_VT (mV)   equation (11)   simulated  ratio
============  ==================  ======  ==========  ==============  =========  ===============
0.01 to 10    178.0               1.371   -93.3       12.4            13.5       0.92
0.01 to 20    207.7               1.390   -139.4      20.1            24.6       0.82
0.01 to 40    214.3               1.394   -163.1      25.1            35.5       0.71
0.03 to 30    237.6               1.428   -173.1      26.5            39.8       0.66
0.1 to 100    221.0               1.416   -206.3      35.2            93.4       0.38
1 to 100      191.9               1.339   -231.0      46.6            --         no zero in range
3 to 60       194.8               1.329   -256.9      56.6            --         no zero in range
============  ==================  ======  ==========  ==============  =========  ===============

Over these windows the level of equation (11) runs from 12.4 to 56.6. The
window of 0.01 to 20 predicts 20.1 where the unit diode gives 24.6. The
comparison with the real current source and the chain M_V is the zero-TC
check of the sizing step, which finds 9.00 at tt against the 20.14 of
equation (11) (``doc/sizing.rst``, Section 3). The swept level lies below
both figures of this window, so the window alone does not explain the miss.
