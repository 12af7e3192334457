.. ----------------------------------------------------------------------------
.. acm_fit.rst  ACM fit of the unit devices
.. ----------------------------------------------------------------------------

===========================
ACM fit of the unit devices
===========================

1. Method
=========

``wakref fit`` extracts the ACM parameters of the unit ``nfet_01v8_lvt`` and
``pfet_01v8_lvt`` at every process corner and at every temperature of
``designs/fit.toml``, following the definitions of the ACM model rather than a
curve fit. Equation numbers refer to "Nanopower, Sub-1 V, CMOS Voltage
References with Digitally-Trimmable Temperature Coefficient". Only W and L are
taken from the unit tables of ``designs/vref_spec.toml``, 4.5/8.5 µm for the NMOS
unit M_U and 0.42/20 µm for the PMOS unit, of which the mirror stacks four in
series (*vref voltage reference*, Section 1). The sizing uses the NMOS fit
only. The dc bench takes I_SQ of the PMOS fit for the saturation voltages of
the mirror stacks (*Testbenches of vref*, Section 1.1). The PMOS fit was run
again at 0.42/20 µm when the mirror changed, and the NMOS results of that run
are the same as before to the last digit. The whole fit was run again at
4.5/8.5 µm when the noise study chose that width (*vref voltage reference*,
Section 4), and the tables below are from that run.

Each device and corner is one ngspice run on the kit's combined library, at
temperatures from -20 to 80 °C in 10 °C steps. One gate source is swept from 0
to 1.2 V in 5 mV steps in magnitude and drives four circuits, whose currents
are read at the grounded source so that no junction or gmin current enters
them. The circuits and the parameters taken from them are listed in the
following table.

==============================  ============================================
sweep                           parameters
==============================  ============================================
V_DS = U_T/2                    I_SQ, V_T, n_weak
diode-connected unit            n, over the levels 5 to 50
diode-connected chain of 50     n_chain, over the levels 5 to 50 (NMOS only)
V_DS = 1 V                      sigma with the diode, full-curve fit
==============================  ============================================

At V_G = V_T with V_S = 0, equation (3) gives i_F = 3, and at
V_DS = U_T/2 it gives F(i_R) = -1/2, so i_R = 2.120. The ACM model then puts
g_m/I_D at 2/(√(1 + i_F) + √(1 + i_R)) = 0.531 of its weak-inversion value,
whatever n is, and I_D at 0.880 S I_SQ. The tool finds the gate voltage where
g_m/I_D has fallen to 0.531 of its largest value and takes V_T there and I_SQ
from the current there. g_m/I_D is passed through a five-point running median
first, because the simulator leaves single-point steps of a few per cent in
weak inversion. In this kit g_m/I_D keeps rising down to the lowest gate
voltage of the sweep, so its largest value lies at 0 V. The slope factor of
that largest value is reported as n_weak.

n follows from equation (6) on the diode-connected unit, with I_SQ and V_T of
the same temperature held. It is the least-squares solution of
V_G - V_T = n U_T F(i_F) over the levels 5 to 50, where the load works. The
diode runs at V_DS = V_G, so the drain-induced barrier lowering of the model
enters this n, which is therefore smaller than n_weak. The same fit on a
diode-connected chain of 50 units in series gives n_chain, the n that the
chain M_V shows.

sigma is the drain-induced barrier lowering of the ACM model, a fall of V_T
by sigma V_DS. It is taken at the current S I_SQ (i_F = 1) as the fall of V_G
between the diode, at V_DS = V_G, and the sweep at V_DS = 1 V, per volt of
V_DS. The circuit prediction of the zero-TC level needs it because the core's
M1 and M2 run at different V_DS (*Sizing of vref*, Section 3).

V0 and k_VT come from the least-squares line of V_T against T/T_R, equation
(8). The coefficient of a quadratic fit of V_T(T) is reported beside them,
because the line leaves it out and it sets the floor of the trimmed TC. The
residual is the relative error of the ACM current against the diode sweep over
the levels 5 to 50, as the median over temperatures and as the worst point.

The full-curve least-squares fit of the first attempt, at V_DS = 1 V over the
levels 0.01 to 20, is still run on the same sweeps and kept in
``runs/fit/full_curve/`` for comparison. It no longer feeds the sizing. In the
sweeps of the run of Section 2 at tt and 30 °C, the unit carries 17 % more
current at V_DS = 1 V than as a diode (V_DS = V_G) at V_G = 0.285 V, and 4 %
more at 0.53 V. A fit with one n at V_DS = 1 V reads this barrier lowering as
twice the I_SQ and a larger n.

2. Results
==========

The parameters and the residuals are written by ``make fit`` (``wakref fit
--output runs/fit``) to ``runs/fit/README.md``, beside one TOML file per device
and corner and one plot per device. Without ``--output`` the fit writes to
``build/fit/results``. The wall time changes from run to run, so it is written
only on request, by ``--benchmark runs/fit/benchmark.md``. The whole fit of
10 runs took 23.7 s on two workers with two cores in that run
(``taskset -c 5,6``), before the PMOS unit changed. The parameters of both
units at tt are given in the following table, with I_SQ, V_T and the slope factors at 30 °C.

=======================  =================  =================
parameter                ``nfet_01v8_lvt``  ``pfet_01v8_lvt``
=======================  =================  =================
unit W/L                 4.5/8.5 µm         0.42/20 µm
I_SQ                     102.6 nA           13.2 nA
V_T                      436.5 mV           398.4 mV
n, diode                 1.085              1.220
n_weak                   1.172              1.435
n_chain                  1.127              not run
sigma                    0.0074             0.0004
V0                       565.0 mV           812.5 mV
k_VT                     -127.0 mV          -408.1 mV
quadratic term of V_T    0.142 µV/K²        1.724 µV/K²
residual, median         2.88 %             6.78 %
residual, worst point    11.19 %            20.18 %
I_SQ, full-curve fit     206.2 nA           55.3 nA
n, full-curve fit        1.382              1.833
=======================  =================  =================

I_SQ and V_T of the NMOS unit at tt and 30 °C are compared in
``tests/test_fit.py`` with a separate run of five operating points at
V_DS = U_T/2. The current at V_G = V_T gives 102.60 nA against the fitted
102.58 nA, and g_m/I_D at V_T, from ±0.5 mV about it, is 0.531 of its value at
V_G = 0 (test output of the run above).

3. Extractions against swept levels
===================================

Each extraction is judged by the model check, which compares equation (11)
with the level at which one 4.5/8.5 µm unit diode, fed by an ideal current
i_F S I_SQ(T) that follows the I_SQ(T) of the same extraction, has zero slope
at 27 °C. The figures at tt are given in the following table, from
``runs/fit/variants.md`` (``python3 runs/fit/variants.py``), which lists all
five corners.

=============================================  ========  =======  =========  ==============  =======  =======
extraction                                     I_SQ      n        k_VT       equation (11)   swept    ratio
=============================================  ========  =======  =========  ==============  =======  =======
full curve at V_DS = 1 V, levels 0.01 to 20    202.7 nA  1.383    -139.6 mV  20.30           25.23    0.805
0.531 point, n of the weak-inversion slope     101.0 nA  1.172    -127.0 mV  22.47           23.17    0.970
0.531 point, n from the diode sweep            101.0 nA  1.085    -127.0 mV  25.15           23.17    1.085
=============================================  ========  =======  =========  ==============  =======  =======

I_SQ and n in this table are taken at 27 °C from a quadratic in T through the
fitted points. The tool's extraction is the last row. It lands within 8.6 % at
every corner (1.083 to 1.086). The same check at a second geometry of the same
model bin, 2/16 µm, gives 1.014 to 1.019 at the five corners
(``runs/fit/second_geometry.md``, ``python3 runs/fit/second_geometry.py``).
The model check runs in CI at every corner (``tests/test_zero_tc.py``), with
the circuit check of *Sizing of vref*, Section 3, and on the PMOS unit of
Section 4.

The first attempt at the check fitted the full curve at V_DS = 1 V, and its
window study is kept in ``runs/fit/window_study.md``. Over windows from 0.01
to 10 up to 3 to 60 that fit moved equation (11) from 12.4 to 56.6 at tt,
because n of the real device falls with the inversion level and one constant
n follows a different part of the curve in each window.

4. Model check of the PMOS unit
===============================

The model check is also run on the 0.42/20 µm ``pfet_01v8_lvt`` unit, at every
corner and on the committed fit. The ideal current enters the source and body
of the unit, whose gate and drain are grounded, and the zero is found on ten
levels from 0.3 to 1.5 times equation (11). The PMOS fit does not feed the
sizing, so the check judges the extraction alone.

Equation (11) places the zero of the PMOS unit at levels of 73 to 189, above
the levels 5 to 50 over which n is fitted, and lies 1.35 to 1.88 times over the
swept level. The check therefore stays in ``tests/test_zero_tc.py`` as a
strict expected failure at each corner, listed as the miss
``miss:zero_tc:pmos_model_check``. The sweep of one corner takes 4 to 6 s on
one core.

The committed results hold n over the levels 5 to 50 only, so n about the
predicted level needs the diode sweeps again. ``runs/fit/pmos_n_window.py``
runs them, checks that they give the committed n, and fits n over level/2 to
2 level about the level of equation (11) until that level settles. At those
levels n falls to 0.99 to 1.22, and equation (11) moves further from the swept
level. The miss comes instead from the rise of n with temperature, which
equation (11) leaves out. Near the swept level n rises by 12 to 20 × 10⁻⁴ per
K, and with the term U_T F dn/dT of equation (6) kept, the zero lands within
3.2 % of the swept level at every corner. That term is a diagnostic and is not
part of the check.

The ratios of each prediction to the swept level are given in the following
table, from ``.venv/bin/pytest -q tests/test_zero_tc.py -s`` and
``python3 runs/fit/pmos_n_window.py`` at commit 1b15f84. The NMOS ratios of
the same test run are those of Section 3 (1.083 to 1.086).

======  =============  ======  =====  =============  =========
corner  equation (11)  swept   ratio  n about level  with dn/dT
======  =============  ======  =====  =============  =========
tt      155.27         103.65  1.498  2.175          0.996
ss      163.86         119.26  1.374  1.994          1.011
ff      111.24         61.45   1.810  2.317          0.968
sf      188.66         139.43  1.353  2.017          1.017
fs      72.90          38.80   1.879  2.076          0.990
======  =============  ======  =====  =============  =========
