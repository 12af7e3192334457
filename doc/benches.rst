.. ----------------------------------------------------------------------------
.. benches.rst  testbenches of vref and their results
.. ----------------------------------------------------------------------------

========================
Testbenches of ``vref``
========================

1. Testbenches
==============

``vref`` is judged by seven testbenches, which ``signoff run
signoff/wakref.toml`` runs on the extracted netlist at the five corners of
``signoff/wakref.limits.toml`` and at the project's own corner sf_cold of
``signoff/wakref.toml``. Every deck places the
cell as X1 between an ideal VDD source and node 0 as VSS. In the decks under
``benches/``, TRIM0 to TRIM5 are driven by voltage-controlled sources from VDD
whose gain of 0 or 1 sets each bit, so a high bit follows VDD as it would from
``fuse_read``. A bench that
sweeps the supply or the temperature replaces the corner's value with its
sweep. Figures that need more than ngspice arithmetic are printed by
``wakref.measure``, which runs as the post script of its bench.

The benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 17 27 19 13 16

   * - Bench
     - Deck
     - Analysis
     - Figures
     - Code
     - Rows
   * - dc
     - ``python3 -m wakref.bench dc --fits runs/fit``
     - Operating point, again with the start-up circuit removed from a copy
       of the netlist, and once more at VDD = 1.2 V
     - ``idd_na``, ``vref_mv``, ``startup_shift_mv``, ``startup_idd_na``,
       ``headroom_mv``
     - 31
     - ``supply_current``, ``startup_residue``, ``startup_current``,
       ``headroom``
   * - line
     - ``benches/line.sp``
     - DC sweep of VDD from 1.8 down to 0.5 V in 10 mV steps
     - ``ls_pct_per_v``, ``vdd_min_v``, each the worse of the two codes
     - 0 and 63
     - ``supply_range``, ``line_sensitivity``, ``supply_0v9``
   * - tc
     - ``benches/tc.sp``
     - DC sweeps of temperature from -20 to 80 °C in 5 °C steps at codes 0
       and 63, then at the code of equation (32)
     - ``tc_ppm``, ``trim_code``, ``vhat0_mv``
     - 0, 63 and the code of equation (32)
     - ``tc_trimmed``, ``tc_mismatch``, ``tc_mismatch_ends``
   * - tcscan
     - ``benches/tcscan.sp``
     - The temperature sweep of the tc bench at every code
     - ``tc_best_ppm``, ``best_code``
     - 0 to 63
     - ``tc_best``
   * - noise
     - ``benches/noise.sp``
     - The end sweeps of the tc bench, then a noise analysis of VREF from
       1 Hz to 100 kHz at 10 points per decade
     - ``vn_uvrms``, ``noise_code``
     - code of equation (32)
     - ``noise``
   * - psrr
     - ``benches/psrr.sp``
     - AC analysis at 1 kHz with 1 V on VDD
     - ``psrr_db``
     - 31
     - ``psrr_1k``
   * - startup
     - ``benches/startup.sp``
     - Three transients: a 10 µs ramp and a 10 ms ramp from 0 V, and full
       VDD from the zero-current state
     - ``t_settle_ms`` (worst case), ``t_fast_ms``, ``t_slow_ms``,
       ``t_zero_ms``
     - 31
     - ``startup``

The dc bench runs at VDD of 1.2 and 1.8 V and at -20 and 80 °C at every
corner for ``supply_current``, ``startup_residue`` and ``startup_current``,
and at the corner's own conditions for ``headroom``. The tc bench also runs on 40 mismatch samples at tt for
``tc_mismatch``. The scan of every code is a bench of its own so that it is not
repeated on those samples. The area row reads ``vref.area_um2`` of the layout
and needs no bench.

1.1 dc bench
------------

The dc bench is a command rather than a deck, because it reads the devices of
the netlist and edits a copy of it. It runs three operating points at code 31.
The first is at the corner's VDD and gives ``idd_na`` and ``vref_mv``. The
second is the same with the start-up circuit removed, and
``startup_shift_mv`` and ``startup_idd_na`` are the magnitude of the change of
VREF and the change of the supply current between the two. The third is at
VDD = 1.2 V, whatever the corner's own VDD, and gives ``headroom_mv``. It
runs in the ngspice run of the first, after VDD and the high TRIM bits are
altered to 1.2 V, which saves one run of about 2.5 s at every point. The
figures of the dc bench at the six corners and 24 points were the same to
the printed digits with two and with three runs on the extraction of the
design of commit 7bce6b1 (``signoff sim signoff/wakref.toml dc`` at commit
3254c7e, against ``signoff run signoff/wakref.toml --out build/signoff/final``
before that commit).

The start-up circuit is every device with a terminal on ST, SUK, SUS or SUI,
and the stack SUQ, whose inner units touch none of these nets. SUQ is found by
tracing the mirror units from SUK to VDD, as below. The bench stops with an
error unless the netlist holds exactly three injectors, ``nfet_01v8_lvt``
devices gated by ST that feed GC, G34 and G12 from SUI, one each, and a
switch gated by SUK between VDD and SUI. Nets that the removal leaves
connected to nothing else are tied to VSS through 1 GΩ, so that the operating
point without the start-up circuit has no floating node.

``headroom_mv`` is the least saturation margin ``|V_DS| - V_sat`` over the
devices of the following table. V_sat is the ACM saturation voltage
``U_T (3 + sqrt(1 + i_f))``, with ``i_f = |I_D| / (I_SQ W/L)``. I_SQ is taken
from the fit of the model at the corner's process, as a quadratic in
temperature of ln I_SQ over the fit's points, at the corner's temperature.
The fit folder is given by ``--fits`` and has no default (``runs/fit`` in
the project's configuration), so that a design is never judged with the fit
of another unit.

.. list-table::
   :header-rows: 1
   :widths: 10 22 24 22 22

   * - Role
     - Devices
     - Magnitude of V_DS
     - W/L
     - I_D
   * - M1
     - ``nfet_01v8_lvt`` between VSS and G12
     - V(G12), each unit
     - w/l
     - each unit
   * - M2
     - ``nfet_01v8_lvt`` between X and D2
     - V(D2) - V(X), each unit
     - w/l
     - each unit
   * - M2C
     - ``nfet_01v8_lvt`` between D2 and GP
     - V(GP) - V(D2), each unit
     - w/l
     - each unit
   * - MP1, MP2, MP3, MPO
     - stacks of N ``pfet_01v8_lvt`` units from VDD to G12, GP, G34 and VREF
     - V(VDD) - V(end), each stack
     - w/(N l)
     - the unit at VDD

A mirror stack works as one long device and is judged as one. It is traced
from VDD through units gated by GP, across inner nets that carry exactly two
terminals of the netlist, both of them channel ends of such units, until it
reaches the net of its branch. The names of the inner nets are not used,
because extraction renames them. Stacks in parallel are each judged. MP1 may
end on GC instead of G12 where a diode M1C is stacked on M1. Below the
figures, the bench prints the least margin of each role with its V_DS and
V_sat, in lines that signoff does not read as figures.

The bench exits with an error and no figures when a role has no device, a
stack cannot be traced to the net of its branch, a GP-gated unit lies on no
traced stack, the units of one stack differ in size, a device line has no
readable w and l, the fit is missing or unreadable, or ngspice prints no value
that a figure needs.

1.2 startup bench
-----------------

Each case is timed from the moment VDD reaches the corner's value until VREF
stays within 1 mV of its final DC value, which the deck takes from an
operating point. The figure of a corner is the worst of its three cases. A
case that never settles is printed as 1000 ms, so the row fails and the bench
does not crash.

The zero-current case starts at full VDD with ``uic``. The mirror gate GP
starts at VDD, and G12, G34, X and VREF start at 0 V. The start-up circuit
starts as a power-up leaves it, with ST and SUK at 0 V, and the capacitor SUC
holds SUK there. A start with SUK at VDD is not part of the bench
(``runs/probes/startup_latch``). The trim inverter outputs start at their DC
values, because a step at t = 0 is more than the first time steps can follow.
The step control of the three transients is given in Section 8.1.

2. Trim code
============

The tc and noise decks find the code of equation (32) themselves, in the
ngspice control language, so each needs one run per corner. The steps are the
following:

1. Codes 0 and 63 are swept from -20 to 80 °C in 5 °C steps.
2. A least-squares line of VREF against temperature is fitted to each sweep.
   V̂0 is VREF where the two lines cross (Fig. 10 of "Nanopower, Sub-1 V, CMOS
   Voltage References with Digitally-Trimmable Temperature Coefficient").
3. The steps of the trim are measured at 27 °C, as in Fig. 11 of the same
   paper. Each bit from bit 5 down is set in turn and kept while VREF at
   27 °C stays at or below V̂0. The code so found and the next code up are
   measured, and the one whose VREF lies nearer V̂0 is taken, the lower on a
   tie. This is equation (32) with ΔV taken step by step.

The deck sets the six TRIM gains from the bits of that code, sweeps it or runs
the noise analysis at it, and writes the eight codes it measured at 27 °C with
their VREF to ``tc_steps.txt`` and the code to ``tc_code.txt``.
``wakref.measure`` computes V̂0 again from the two end sweeps, repeats the
search on the measured values, and stops with an error when the deck measured
other codes or went on with another code. It also refuses the sweeps when VREF
at code 63 is not above VREF at code 0, because a reversed trim sense clamps to
one end at every corner and would still print a plausible code.

The first form of the bench took ΔV as (V_out,MAX - V_out,MIN)/63 from codes 0
and 63 at 27 °C, as *wakref architecture*, Section 1, gives it for ``tc_ppm``.
The measured steps depart from that wording. The paper allows ΔV to be measured
directly (Section IV-B and Fig. 11), V̂0 and the rounding to the nearest code
stay as the plan gives them, and V_out,MIN and V_out,MAX now only check the
sense of the trim. The staircase of the load is not linear in code, because
VREF follows F(i_F) and its steps shrink from about 0.71 mV at code 0 to 0.50
mV at code 63 on the tt sweeps of ``tests/cases/measure/vref_tt_present``
(``python3 runs/probes/staircase/steps.py``, ``runs/probes/staircase``). The
mean step put the code 4 codes above the best code of the scan on those sweeps
(31 against 27) and 5 codes above it on the former sweeps of
``tests/cases/measure/vref_tt`` (23 against 18). The measured steps give 29 and
21, so the budget of 2 codes is met on the present design and missed by one
code on the former design. The remaining offset comes from the curvature of
VREF, which moves the zero of the least-squares slope above the code of the
least box TC. The former case stays a listed miss, ``miss:trim:eq32_code``.

V̂0 is not taken from a line through two temperatures. On the synthetic family
of ``tests/test_measure.py`` (curvature 0.8 µV/K²) the crossing of the
least-squares lines picks the best box code, 32, exactly. A line through 27 and
80 °C lands on code 24 and doubles the TC (66.4 against 33.2 ppm/°C).

3. Supply network
=================

Every bench of this document feeds VDD from an ideal source and uses node 0 as
VSS. The supply network of *wakref architecture*, Section 5.1, with 2 Ω and
2 nH in each rail and a shared VSS resistance between the two blocks, belongs
to the fuse and kick benches of the read path, where the read current returns
through shared VSS metal. Those benches are not built because ``fuse_read`` is
not built, so no bench uses the network yet. The read-path rows are listed in
``signoff/pending``.

4. Results
==========

The figures of the present design are given per corner in the table of the
closing run of ``signoff run signoff/wakref.toml`` in *Design review*,
Section 9. The rows of ``vref`` and
their limits are given in the following table, in which every corner means
the five corners and sf_cold.

=====================  ======  =======  ========================================  =========
row                    unit    limit    judged at                                 kind
=====================  ======  =======  ========================================  =========
``supply_range``       V       ≤ 1.2    every corner                              binding
``supply_current``     nA      ≤ 120    every corner, VDD 1.2 and 1.8 V,          binding
                                        -20 and 80 °C
``tc_trimmed``         ppm/°C  ≤ 50     every corner                              binding
``line_sensitivity``   %/V     ≤ 0.5    every corner                              binding
``noise``              µVrms   ≤ 150    every corner                              binding
``area``               µm²     ≤ 50000  bounding box of the layout                binding
``startup``            ms      ≤ 10     every corner                              binding
``startup_residue``    mV      ≤ 0.3    every corner, VDD 1.2 and 1.8 V,          own
                                        -20 and 80 °C
``startup_current``    nA      ≤ 1.0    every corner, VDD 1.2 and 1.8 V,          own
                                        -20 and 80 °C
``headroom``           mV      ≥ 0      every corner, VDD 1.2 V                   own
``supply_0v9``         V       ≤ 0.9    every corner                              stretch
``tc_mismatch``        ppm/°C  ≤ 50     tt, 40 mismatch samples                   stretch
``tc_mismatch_ends``   ppm/°C  ≤ 50     ss_cold and ff_hot, 20 samples each       own
``psrr_1k``            dB      ≥ 40     every corner                              stretch
``tc_best``            ppm/°C  ≤ 50     every corner                              own, stretch
=====================  ======  =======  ========================================  =========

5. Open points
==============

The unit width and the count of MIM tiles are the point chosen from the
noise study (*vref voltage reference*, Section 4), and the 48 tiles of
``designs/vref_spec.toml`` sit over both arrays.

On the tt sweeps of a former design, which are kept in
``tests/cases/measure/vref_tt``, the code of equation (32) lies 3 codes above
the best code of the scan, against the 2 codes that the TC budget allows for
the V̂0 estimate (Section 2). The test of that budget on these sweeps is a
strict xfail of ``tests/test_measure.py`` with the row ``miss:trim:eq32_code``
in ``signoff/pending``. The sweeps of the present design, written by
``tests/cases/measure/make_vref_case.py`` into
``tests/cases/measure/vref_tt_present``, meet the budget in a test of their
own. Both tests take the steps at 27 °C from the scan, interpolated between
25 and 30 °C.

6. Faults
=========

Each fault of ``signoff/wakref.toml`` is applied as a patch, the views are
rebuilt with ``make views``, and the named row must then fail. The faults are
given in the following table. Whether each was caught on the redrawn design is
given in the sign-off report of the closing run.

.. list-table::
   :header-rows: 1
   :widths: 18 56 26

   * - Fault
     - Patch
     - Must fail
   * - ``m4_halved``
     - M4 of 15 series units instead of 30 in ``designs/vref.toml``, which
       raises the core current about 5.2 times by equations (14) and (17)
     - ``spec:tc_trimmed``
   * - ``startup_removed``
     - The injectors SUI1, SUI2 and SUI3 left out by the design generator, so
       nothing feeds the loop while it is dead
     - ``spec:startup``

A third fault, ``hold_follows_sense``, needs the kick bench of the read path
and is not built.

7. Simulator behaviour
======================

``signoff/wakref.toml`` sets ``init = ["set ngbehavior=std"]`` in its
``[spice]`` table for every bench. The sign-off sets the HSPICE compatibility
of ngspice for sky130, and with it ngspice fell back to gmin stepping at nearly
every point of a DC sweep of this reference, which slowed the line bench many
times over with identical figures. The decks and the extracted netlist need no
HSPICE syntax, so the standard behaviour is restored.

8. Run time of the benches
==========================

The decks of commit 347f65b reach the figures of the decks of commit e9ba4ea
in less time. Both were run on the design of commit e9ba4ea
(``designs/vref.toml`` as sized then), so the times and the comparison below
hold for that design and must be taken again once it is sized anew.

8.1 Changes
-----------

The three transients of the startup bench spent much of their time on time
points where Newton did not converge. ngspice raises the iteration limit of a
time point (itl4) to at least 100, so every failure cost 100 iterations before
the step was cut by 8. The deck now sets ``trtol=0.1``, a truncation-error
tolerance 70 times tighter than ngspice's 7, which keeps the steps smaller
during start-up, so that fewer time points fail. The maximum step of the 10 µs ramp and of the
zero-current case was raised from 2 µs to 10 µs, that of the 10 ms ramp stays
10 µs, and only VREF is saved. The 10 ms ramp takes its first step from a TSTEP
of 100 µs instead of 10 µs. With the old first step, Newton failed about 5,000
times at ff_hot while VDD was below about 0.1 mV, and that case took about
9 minutes of the bench's 9.4. At tt, the zero-current case now takes about
22,000 Newton iterations instead of 58,000 (ngspice's ``rusage`` after each
transient, on copies of both decks run by hand).

The tc, tcscan and line decks no longer run an operating point that no figure
reads, and save only VREF. The noise and psrr decks no longer run that
operating point. Every file that the tc, tcscan, line and noise decks write is
byte-identical to the old one at all six corners, and so are the files of the
40 mismatch samples of the tc bench at tt. The psrr deck prints the same value
as before, so the figures of these five benches are unchanged. Their run times
moved within the scatter of the machine.

8.2 Times
---------

Each time is that of ngspice and the post script of one run on one core, from
the run's deck to the last file it wrote, without the extraction. The old runs
were made one per core with ``taskset -c 2`` or ``taskset -c 3`` and
``signoff sim signoff/wakref.toml BENCH --corner CORNER --samples 0`` on the
decks of commit e9ba4ea. The new runs are those of the spec stage of
Section 8.4, two side by side on cores 2 and 3. The machine has eight cores,
and other jobs ran on the other six throughout, so repeated runs of one deck
differed by up to about 50 %. The times in seconds are given in the following
table, old and new.

=========  ============  ===========  ===========  ==========  ============  ===========
bench      tt            ss_cold      ff_hot       sf_hot      fs_cold       sf_cold
=========  ============  ===========  ===========  ==========  ============  ===========
startup    141.6, 83.5   163.4, 69.6  561.7, 68.3  67.4, 41.9  189.6, 67.9   216.2, 92.4
tcscan     107.4, 114.0  87.5, 87.8   88.8, 89.9   98.1, 80.4  114.8, 103.5  94.3, 87.7
tc         8.2, 7.8      5.5, 5.3     6.3, 7.2     8.9, 9.0    6.7, 9.5      6.0, 8.5
noise      7.8, 6.7      6.4, 6.1     7.2, 5.9     6.0, 6.9    6.6, 6.8      5.7, 4.8
line       5.8, 6.9      6.1, 6.6     6.3, 6.3     6.2, 5.5    5.5, 5.5      6.3, 7.7
psrr       2.9, 2.6      5.3, 3.4     3.1, 2.4     3.0, 2.5    3.5, 2.6      3.2, 2.6
=========  ============  ===========  ===========  ==========  ============  ===========

Over the six corners the startup bench went from 1340 s to 424 s.

8.3 Figures
-----------

The figures of the startup bench at the six corners are given in the following
table, old and new, in ms. The slowest corner of the old deck is ff_hot. The
largest change is 0.08 %, against the allowed 2 %.

=========  ===================  ===================  ===================  ===================
corner     ``t_settle_ms``      ``t_fast_ms``        ``t_slow_ms``        ``t_zero_ms``
=========  ===================  ===================  ===================  ===================
tt         3.51816, 3.51878     3.50809, 3.50874     1.67558, 1.67619     3.51816, 3.51878
ss_cold    4.86982, 4.86982     4.83212, 4.83207     3.86352, 3.86416     4.86982, 4.86982
ff_hot     3.01509, 3.01633     3.00805, 3.00855     1.42079, 1.42084     3.01509, 3.01633
sf_hot     3.23837, 3.23739     3.22893, 3.22797     1.66754, 1.66630     3.23837, 3.23739
fs_cold    4.58451, 4.58543     4.57608, 4.57682     2.55945, 2.55957     4.58451, 4.58543
sf_cold    4.35670, 4.35744     4.34767, 4.34839     2.48156, 2.48139     4.35670, 4.35744
=========  ===================  ===================  ===================  ===================

The other five benches print the same figures as before at every corner,
because their files are unchanged (Section 8.1).

8.4 Spec stage
--------------

The spec stage was run with ``taskset -c 2,3 signoff run signoff/wakref.toml
--only spec --out build/signoff/speed``, once on the decks of commit 347f65b
and once on a copy of commit e9ba4ea with the same netlist and GDS. Both ended
with the verdict ``SIGNOFF PARTIAL``, with only the pending rows of
``fuse_read`` failing, and their ``spec/values.csv`` differ only in the rows of
the startup bench. The wall times and the time of the runs of each bench,
added up over corners, points and samples, are given in the following table in
seconds. The two stages ran at different times, with other jobs on the other
cores.

========================  ==============  ==============
part                      e9ba4ea         347f65b
========================  ==============  ==============
wall time of the stage    1532 (25:32)    841 (14:01)
startup, 6 runs           1673            424
tcscan, 6 runs            655             563
tc, 46 runs               325             302
dc, 30 runs               282             284
line, 6 runs              35              39
noise, 6 runs             37              37
psrr, 6 runs              21              16
========================  ==============  ==============

With the decks of commit 347f65b, ``taskset -c 2,3 signoff run
signoff/wakref.toml --only faults`` passed both faults. The startup bench of
``startup_removed`` printed 1000 ms at all six corners in 180 s, and the tc
bench of ``m4_halved`` failed ``tc_trimmed`` in 38 s.

8.5 DC sweeps
-------------

The sweeps of the tc, tcscan, line and noise benches were left as they were.
A DC point of this reference takes about 90 Newton iterations, and a point
reached along another path is another solution within ngspice's tolerances.
At tt, code 0, a temperature sweep in 2.5 °C steps moved VREF at the 21 points
of the 5 °C sweep by up to 4.3 µV, and the same sweep run from 80 down to
-20 °C moved it by up to 16.6 µV. Against a box TC of about 20 ppm/°C, which is
a spread of about 1.1 mV, that is up to 1.5 %, so a change of the sweeps cannot
promise the figures within 1 %. A nested sweep of code and temperature in one
``dc`` command took 265 s at tt, against 107 s for the 64 separate sweeps of
tcscan.

8.6 Steps of the trim
---------------------

The search of Section 2 adds eight operating points at 27 °C to each run of
the tc and noise decks. Each starts from no solution, so the eight cost about
as much as the rest of the tc deck. On a copy of the tt run of the tc bench of
the closing run of commit 4ea4e56, run by hand with ``ngspice -b`` on one
core twice each, the deck took 9.5 and 10.0 s with the search against 4.4 and
4.5 s with the mean step. A sweep of all 64 codes at 27 °C in one ``dc``
command took 15.1 s on the same copy, so the search was kept.
