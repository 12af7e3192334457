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
     - ``tc_trimmed``, ``tc_mismatch``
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
corner for ``supply_current``, and at the corner's own conditions for
``headroom``. ``startup_residue`` and ``startup_current`` are judged at
ff_hot only. The tc bench also runs on 40 mismatch samples at tt for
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
VDD = 1.2 V, whatever the corner's own VDD, and gives ``headroom_mv``.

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

2. Trim code
============

The tc and noise decks find the code of equation (32) themselves, in the
ngspice control language, so each needs one run per corner. The steps are the
following:

1. Codes 0 and 63 are swept from -20 to 80 °C in 5 °C steps.
2. A least-squares line of VREF against temperature is fitted to each sweep.
   V̂0 is VREF where the two lines cross (Fig. 10 of "Nanopower, Sub-1 V, CMOS
   Voltage References with Digitally-Trimmable Temperature Coefficient").
3. V_out,MIN and V_out,MAX are VREF of codes 0 and 63 at 27 °C, interpolated
   between the points at 25 and 30 °C.
4. The code is (V̂0 - V_out,MIN)/ΔV with ΔV = (V_out,MAX - V_out,MIN)/63,
   rounded and held to 0 to 63.

The deck sets the six TRIM gains from the bits of that code, sweeps it or runs
the noise analysis at it, and writes the code to ``tc_code.txt``.
``wakref.measure`` computes the code again from the two end sweeps and stops
with an error when it differs from the code the deck used. It also refuses the
sweeps when VREF at code 63 is not above VREF at code 0, because a reversed
trim sense clamps to one end at every corner and would still print a plausible
code.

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

The figures of the redrawn design are given in the sign-off report of the
closing run of ``signoff run signoff/wakref.toml``, and per corner in the
table of *Design review*, Section 5. The rows of ``vref`` and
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
``startup_residue``    mV      ≤ 0.3    ff_hot                                    own
``startup_current``    nA      ≤ 1.0    ff_hot                                    own
``headroom``           mV      ≥ 0      every corner, VDD 1.2 V                   own
``supply_0v9``         V       ≤ 0.9    every corner                              stretch
``tc_mismatch``        ppm/°C  ≤ 50     tt, 40 mismatch samples                   stretch
``psrr_1k``            dB      ≥ 40     every corner                              stretch
``tc_best``            ppm/°C  ≤ 50     every corner                              own, stretch
=====================  ======  =======  ========================================  =========

5. Open points
==============

The noise study that sets the bias current and the MIM capacitance is not
built. The four MIM tiles of ``designs/vref_spec.toml`` are its first value,
and the branch-current floor of the sizing stands in for it (*Sizing of
vref*, Section 1.5).

On the tt sweeps of the former design, which are kept in
``tests/cases/measure/vref_tt``, the code of equation (32) lies above the best
code of the scan by more than the 2 codes that the TC budget allows for the
V̂0 estimate. The test of that budget on these sweeps is a listed miss in
``tests/test_measure.py``. The synthetic family of the same tests lands on its
best code, but the curvature of the reference biases the crossing of the two
lines. For the redrawn design, ``trim_code`` and ``best_code`` of the closing
run show whether the offset remains.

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
