.. ----------------------------------------------------------------------------
.. benches.rst  testbenches of vref and their results
.. ----------------------------------------------------------------------------

========================
Testbenches of ``vref``
========================

1. Testbenches
==============

``vref`` is judged by seven testbenches, which ``signoff run
signoff/wakref.toml`` runs at each of the five corners of
``signoff/wakref.limits.toml`` on the extracted netlist. Every deck places the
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
     - ``python3 -m wakref.bench dc``
     - Operating point, then again with the two start-up injectors removed
       from a copy of the netlist
     - ``idd_na``, ``vref_mv``, ``startup_shift_mv``
     - 31
     - ``supply_current``, ``startup_residue``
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
corner for ``supply_current``, and once more at ff_hot for
``startup_residue``. The tc bench also runs on 40 mismatch samples at tt for
``tc_mismatch``. The scan of every code is a bench of its own so that it is not
repeated on those samples. The area row reads ``vref.area_um2`` of the layout
and needs no bench.

1.1 dc bench
------------

The dc bench is a command rather than a deck, because it edits the netlist. It
finds the start-up injectors in a copy of the extracted netlist as the
``nfet_01v8`` devices gated by ST with GP or PCAS on a channel terminal, and it
stops with an error unless it finds exactly two. The operating point is run
with and without them. ``startup_shift_mv`` is the magnitude of the change of
VREF between the two runs.

1.2 startup bench
-----------------

Each case is timed from the moment VDD reaches the corner's value until VREF
stays within 1 mV of its final DC value, which the deck takes from an
operating point. The zero-current case starts at full VDD with ``uic``, with
the PMOS gate nodes GP and PCAS at VDD and the NMOS gate nodes at 0 V. The
trim inverter outputs start at their DC values, because a step at t = 0 is
more than the first time steps can follow. A case that never settles is
printed as 1000 ms, so the row fails and the bench does not crash.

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

Every figure of this section comes from one run of ``signoff run
signoff/wakref.toml`` on the committed design, with the ``pfet_01v8`` mirror
and M_V of 108 + 63 units, at all five corners on the extracted netlists. The
run took 7 min 47 s of wall time and 34.0 min of CPU time.

4.1 Rows
--------

The worst figure of every row and the range over its corners or samples are
given in the following table.

=====================  ======  =======  ======  ==============  ===============  ================
row                    unit    limit    worst   where           range            status
=====================  ======  =======  ======  ==============  ===============  ================
``supply_range``       V       ≤ 1.2    1.15    ss_cold         1.00 to 1.15     met
``supply_current``     nA      ≤ 120    31.30   ff_hot          12.44 to 31.30   met
``tc_trimmed``         ppm/°C  ≤ 50     34.20   sf_hot          22.48 to 34.20   met
``line_sensitivity``   %/V     ≤ 0.5    0.425   ss_cold         0.259 to 0.425   met
``noise``              µVrms   ≤ 150    136.4   ff_hot          128.4 to 136.4   met
``area``               µm²     ≤ 50000  47,917  bounding box    --               met
``startup``            ms      ≤ 10     3.10    ss_cold         1.15 to 3.10     met
``startup_residue``    mV      ≤ 0.3    0.237   ff_hot          --               met
``supply_0v9``         V       ≤ 0.9    1.15    ss_cold         1.00 to 1.15     missed (stretch)
``tc_mismatch``        ppm/°C  ≤ 50     31.46   tt, sample 27   25.85 to 31.46   met (stretch)
``psrr_1k``            dB      ≥ 40     27.81   fs_cold         27.81 to 32.97   missed (stretch)
``tc_best``            ppm/°C  ≤ 50     27.24   sf_hot          17.95 to 27.24   met (stretch)
=====================  ======  =======  ======  ==============  ===============  ================

The worst supply current is drawn at ff_hot, 80 °C and 1.8 V.
``startup_residue`` is judged at ff_hot only, where the injectors leak most.
``tc_mismatch`` is taken over 40 mismatch samples at tt, and ``tc_best`` is
an own stretch row. The area row reads ``vref.area_um2`` of the layout.

4.2 Rows per corner
-------------------

The figures of the rows that the run reports per corner are given in the
following table.

====================  ======  ======  =======  ======  ======  =======
row                   unit    tt      ss_cold  ff_hot  sf_hot  fs_cold
====================  ======  ======  =======  ======  ======  =======
``supply_range``      V       1.08    1.15     1.00    1.05    1.10
``tc_trimmed``        ppm/°C  26.38   22.80    32.91   34.20   22.48
``tc_best``           ppm/°C  21.52   18.34    26.52   27.24   17.95
``noise``             µVrms   132.1   128.4    136.4   134.7   128.8
``startup``           ms      2.05    3.10     1.15    1.92    2.69
====================  ======  ======  =======  ======  ======  =======

The startup figure of a corner is the worst of its three cases.

5. Misses and margins
=====================

5.1 Supply at 0.9 V
-------------------

The stretch row ``supply_0v9`` reads the figure of ``supply_range`` and is
missed at every corner, with 1.00 to 1.15 V against 0.9 V. With the
``pfet_01v8_lvt`` mirror an earlier sign-off run gave 0.77 V at ss_cold. The
standard-threshold mirror runs at a larger V_SG, which the supply must also
hold (``doc/vref.rst``, Section 1). The same change raised the line
sensitivity at ss_cold from 0.297 to 0.425 %/V.

5.2 PSRR
--------

``psrr_1k`` misses its stretch limit of 40 dB at every corner, with 27.81 to
32.97 dB. The worst corner is fs_cold.

5.3 Margins
-----------

Two binding rows are met with little margin. ``noise`` gives 136.4 µVrms at
ff_hot, 9.1 % under the 150 µVrms limit. The noise study that sets the bias
current and the MIM capacitance is not built, and the four MIM tiles of
``designs/vref_spec.toml`` are its first value. ``supply_range`` gives
1.15 V at ss_cold, 50 mV under the 1.2 V limit.

5.4 Code of equation (32)
-------------------------

The code that equation (32) picks lies 5 or 6 codes above the best code of
the scan at every corner, against the 2 codes that the TC budget allows for
the V̂0 estimate. The codes of the same sign-off run are given in the
following table.

==========  ====  =======  =======  =======  =======
code        tt    ss_cold  ff_hot   sf_hot   fs_cold
==========  ====  =======  =======  =======  =======
trimmed     23    22       23       18       25
best        18    17       17       12       20
==========  ====  =======  =======  =======  =======

The trimmed TC is therefore 4.5 to 7.0 ppm/°C above the best code's TC, and
still within the row. The synthetic family of ``tests/test_measure.py``
lands on its best code, but the curvature of this reference biases the
crossing of the two lines. The tt sweeps of this run are kept in
``tests/cases/measure/vref_tt``, where a test of the 2-code budget is a
listed miss.

6. Faults
=========

Each fault of ``signoff/wakref.toml`` is applied as a patch, the views are
rebuilt with ``make views``, and the named row must then fail. The faults
were judged by ``signoff run signoff/wakref.toml --only faults`` on the
design of Section 4, which passed both. They are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 44

   * - Fault
     - Patch
     - Must fail
     - Result
   * - ``m4_halved``
     - M4 of 15 series units instead of 30 in ``designs/vref.toml``
     - ``spec:tc_trimmed``
     - Caught. The patch was regenerated for M4 = 30, and with it the
       trimmed TC row fails.
   * - ``startup_removed``
     - The injectors SUI1 and SUI2 left out by the design generator
     - ``spec:startup``
     - Caught. With the injectors left out, the startup row fails.

The third fault of the plan, ``hold_follows_sense``, needs the kick bench of
the read path and is not built.

7. Simulator behaviour
======================

``signoff/wakref.toml`` sets ``init = ["set ngbehavior=std"]`` in its
``[spice]`` table for every bench. The sign-off sets the HSPICE compatibility
of ngspice for sky130, and with it ngspice fell back to gmin stepping at nearly
every point of a DC sweep of this reference. The line bench then took 111 s
instead of 9 s under ``signoff run``, with identical figures. The decks and the
extracted netlist need no HSPICE syntax, so the standard behaviour is
restored.
