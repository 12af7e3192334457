.. ----------------------------------------------------------------------------
.. vref.rst  design note of the vref first cut
.. ----------------------------------------------------------------------------

===========================
``vref`` voltage reference
===========================

1. Design
=========

``vref`` is the variable-load reference of Fig. 3(b) of "Nanopower, Sub-1 V,
CMOS Voltage References with Digitally-Trimmable Temperature Coefficient".
VREF is the gate voltage of a diode-connected chain M_V of NMOS units. The
chain is biased by the constant-inversion-level current source of Fig. 4 of
the paper, and its inversion level is trimmed by switching units in and out
of the chain. The counts given here are the hand-sized first cut of
``designs/vref.toml``. Sizing by equations (10) to (30) of the paper will
replace them.

Every NMOS of the core and of the load is the unit M_U, an ``nfet_01v8_lvt``
of W = 2 µm and L = 8.5 µm. M1 has 2 units in parallel, with source on VSS and
gate on G12, and is diode-connected through its cascode M1c. M2 has 16 units in
parallel, with gate on G12 and source on X, and its drain reaches the PMOS
diode GP through the cascode M2c. M3 is a chain of 20 units in series,
diode-connected at G34 with its source on X. M4 is a chain of 22 units in
series from X to VSS, with its gate on G34. The cascodes M1c, M2c and M5c
have their gates on G34.

The PMOS mirror is built from ``pfet_01v8_lvt`` units of W = 2 µm and
L = 8 µm and is cascoded at PCAS. Its gains are 1 into the M1, M2 and M3
branches and a = 2 into the output branch, which feeds M_V. PCAS is made by a
half-current branch, in which M5 (one unit, gate on G12) and its cascode M5c
sink I/2 from a diode stack of 12 ``pfet_01v8_lvt`` units in series.

M_V has 50 fixed units in series, followed at its source end by segments of
32, 16, 8, 4, 2 and 1 units. Each segment is shorted by an ``nfet_01v8``
switch while its TRIM bit is low, and every switch gate is driven through an
inverter inside the cell. The segments are placed at the source end because
the channel potential is lowest there, so a switch gate at VDD has enough drive
at 1.2 V.

A start-up circuit brings the loop out of the zero-current state. A long stack
of ``pfet_01v8_hvt`` gated by VREF pulls node ST high while VREF is low, and
ST turns on two injectors that pull GP and PCAS towards VSS. Once VREF has
risen, an ``nfet_01v8`` pull-down gated by VREF holds ST at VSS, and the remaining
current of the pull-up flows to VSS without entering a loop node. Four MIM
tiles load VREF.

The devices of the first cut are listed in the following table.

==================  ====================================  ==================  ================================
part                device                                units               connection
==================  ====================================  ==================  ================================
M1                  ``nfet_01v8_lvt``, 2/8.5 µm           2 parallel          gate G12, diode through M1c
M2                  ``nfet_01v8_lvt``, 2/8.5 µm           16 parallel         gate G12, source X, drain to M2c
M3                  ``nfet_01v8_lvt``, 2/8.5 µm           20 series           diode at G34, source X
M4                  ``nfet_01v8_lvt``, 2/8.5 µm           22 series           gate G34, X to VSS
M5                  ``nfet_01v8_lvt``, 2/8.5 µm           1                   gate G12, drain to M5c
M1c, M2c, M5c       ``nfet_01v8_lvt``, 2/8.5 µm           2, 2, 1 parallel    gates G34
MP1, MP2, MP3       ``pfet_01v8_lvt``, 2/8 µm             2 parallel each     gate GP, MP2 is the diode
MPO                 ``pfet_01v8_lvt``, 2/8 µm             4 parallel          gate GP, output (a = 2)
PMOS cascodes       ``pfet_01v8_lvt``, 2/8 µm             2, 2, 2, 4          gates PCAS
MPB                 ``pfet_01v8_lvt``, 2/8 µm             12 series           diode at PCAS
M_V                 ``nfet_01v8_lvt``, 2/8.5 µm           50 series           diode at VREF, fixed part
M_V segments        ``nfet_01v8_lvt``, 2/8.5 µm           32, 16, 8, 4, 2, 1  source end of M_V
SW0 to SW5          ``nfet_01v8``, 1/0.5 µm               1 each              shorts its segment
trim inverters      ``nfet_01v8``, ``pfet_01v8``, 1/1 µm  1 + 1 each          TRIMn to the gate of SWn
start-up pull-up    ``pfet_01v8_hvt``, 0.6/20 µm          14 series           gate VREF, VDD to ST
start-up pull-down  ``nfet_01v8``, 1/1 µm                 1                   gate VREF, ST to VSS
injectors           ``nfet_01v8``, 0.42/1 µm              2                   gate ST, GP and PCAS to VSS
C1 to C4            ``cap_mim_m3_1``, 20 × 20 µm          4 tiles             VREF to VSS
==================  ====================================  ==================  ================================

1.1 Ports
---------

The block has the ports given in the following table.

================  =========  =================================================
port              direction  function
================  =========  =================================================
VDD               supply     1.2 to 1.8 V
VSS               ground     the only net that taps the substrate
VREF              output     reference voltage, high impedance
TRIM0 to TRIM5    input      trim word, TRIM5 is the MSB, CMOS levels at VDD
================  =========  =================================================

A high TRIM bit opens its switch and adds its segment to M_V, so the chain holds
50 + code units. Code 0 gives the shortest chain, the lowest inversion level
and the lowest VREF. Code 63 gives 113 units and the highest VREF.

2. Hand calculation
===================

Every figure of this section is printed by ``runs/hand/first_cut.py`` (hand
calculation of the first cut beside an ngspice operating point), run from the
repository root as ``python3 runs/hand/first_cut.py``. The script writes the
same figures to ``runs/hand/README.md``.

2.1 Inversion levels of the core
--------------------------------

With the currents of M1 to M4 in the ratio 1 : 1 : 1 : 2 and one I_SQ for every
NMOS, equation (14) of the paper ties the inversion levels to the aspect
ratios:

.. math::

   S_1 i_{F1} = S_2 i_{F2} = S_3 i_{F3} = \tfrac{1}{2} S_4 (i_{F4} - i_{F3})

Equation (17) closes the loop, with the ACM function F of equation (4):

.. math::

   \mathcal{F}(i_{F1}) - \mathcal{F}(i_{F2}) = \mathcal{F}(i_{F4}) - \mathcal{F}(i_{F3})

With S1 = 2 S_U, S2 = 16 S_U, S3 = S_U/20 and S4 = S_U/22, and with
x = I/(I_SQ S_U) for the branch current I, the levels are i_F1 = x/2,
i_F2 = x/16, i_F3 = 20x and i_F4 = 20x + 44x = 64x. Bisection of equation (17)
on x gives the values in the following table. M1 and M2 are in weak inversion
and M3 and M4 in moderate inversion, as the method of Section III-A of the
paper asks.

===========  =======
quantity     value
===========  =======
x            0.1565
i_F1 (M1)    0.0783
i_F2 (M2)    0.0098
i_F3 (M3)    3.131
i_F4 (M4)    10.02
===========  =======

2.2 Specific current
--------------------

I_SQ is taken from ``runs/hand/isq.sp``, a gate sweep of one M_U at
V_DS = 1 V, tt and 27 °C. In saturation the ACM model gives
gm/ID = 2/(n U_T (1 + sqrt(1 + i_f))), which falls to 2/3 of its
weak-inversion peak at i_f = 3. The drain current at that point is 3 S_U I_SQ.
The sweep peaks at a gm/ID of 30.37 V⁻¹ (n = 1.273) and reaches 2/3 of it at
V_G = 457.1 mV, which gives I_SQ = 137.9 nA. This is a point estimate at one
inversion level. The ACM fit of the next step replaces it with I_SQ, n and
V_T fitted over the whole curve and over temperature.

2.3 Currents and load inversion level
-------------------------------------

Equation (18) gives the output current as I_V = a S2 i_F2 I_SQ, where
S2 i_F2 I_SQ = x S_U I_SQ is the branch current I. The core draws 3.5 I (the
M1, M2 and M3 branches and the half branch of M5), and the output branch draws
2 I, so the supply current is about 5.5 I. By equation (5) the load runs at

.. math::

   i_{FV} = \frac{I_V}{I_{SQ} S_U / N} = 2 x N

for a chain of N units. The hand value of i_FV does not depend on I_SQ, because
the current source sets I_V in proportion to I_SQ. The simulated i_FV is the
simulated M_V current over the point I_SQ and moves with that estimate.

The hand values and the operating point of ``netlist/vref.spice`` (``op.sp``,
tt, 27 °C, VDD = 1.5 V) are compared in the following table. Both columns come
from ``runs/hand/first_cut.py``. The currents are at code 0, and IDD is the
same at code 63 within 0.1 nA.

=========================  ===========  ===========
quantity                   hand         simulated
=========================  ===========  ===========
branch current I           5.08 nA      5.31 nA
output current I_V         10.16 nA     10.62 nA
supply current IDD         27.9 nA      29.4 nA
V(X), equation (15)        54.2 mV      58.5 mV
i_FV, code 0 (N = 50)      15.65        16.37
i_FV, code 63 (N = 113)    35.38        37.00
i_FV step per code         0.313        0.327
=========================  ===========  ===========

The simulated I is I_V/a, and the sum of the two M1 units gives the same
5.31 nA, so the mirror gain is exact to the printed digits. The simulated
currents are 4.5 % above the hand values. The hand calculation assumes one
I_SQ and one n for devices in weak and in moderate inversion, and its I_SQ is a
point estimate. The ACM fit will show how the difference divides between the
two. V(X) follows from equation (15) as U_T (F(i_F1) - F(i_F2)).

The range of i_FV, 15.7 to 35.4, is meant to bracket the zero-TC inversion
level, which is expected near 21 to 23 on sky130 (Design review of the
architecture, DR-9). The range is wider than the trim is expected to need, and
the step of 0.31 per code is coarse. Both are set by the sizing of equations
(10) to (30) in the next step.

2.4 Reference voltage
---------------------

Equation (9) of the paper gives the reference voltage as

.. math::

   V_{REF} = V_0 + \frac{T}{T_R} \left[ n U_{TR} \mathcal{F}(i_F) + k_{VT} \right]

which needs V0 and k_VT of the threshold line of equation (8). These come from
the ACM fit of the next step, so a hand value of VREF is not computed yet. The
simulated VREF is given in the following table (``runs/hand/first_cut.py``,
``op.sp``, tt, 27 °C, VDD = 1.5 V).

=======  ==========
code     VREF
=======  ==========
0        569.3 mV
63       648.5 mV
=======  ==========

The span is 79.1 mV, about 1.26 mV per code at 27 °C.

3. Layout
=========

The layout is drawn by the Magic script that ``wakref layout`` writes from
``designs/vref.toml``. Every NMOS of the core, the load and the trim is placed
in one array. Its rows are strips of units with shared, uncontacted diffusion
between gates, and a tap is drawn only at a segment end or a row end. Every row
ends in dummy units, a row of dummies is placed at the top and at the bottom,
and a tap strip runs under every row. The M_V chain fills the lower rows. The
halves of M3 and M4 head the four core rows, with the M2 pairs dealt over them
and M1, M5 and the NMOS cascodes in the middle. The trim switches, the NMOS
inverters and the NMOS start-up devices share the row above the core. A p+
guard ring on VSS surrounds the array.

The PMOS devices form a second array in their own n-well, inside an n+ guard
ring on VDD. Its rows hold the mirror, the cascodes, the PCAS stack, the PMOS
inverters and the start-up pull-up, with dummies at the row ends and dummy rows
at the top and bottom.

The four 20 × 20 µm MIM tiles are made by Magic's ``cap_mim_m3_1`` generator
and placed over the NMOS array. Their top plate is on VREF and their met3
bottom plate on VSS. Every port is labelled on a metal1 spine at the left of
the arrays.

The area of the cell is reported by the sign-off run as ``vref.area_um2``,
against the limit of 50,000 µm².
