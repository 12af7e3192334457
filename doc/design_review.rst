.. ----------------------------------------------------------------------------
.. design_review.rst  design review findings and their coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

-----------------------------
1. Review of the architecture
-----------------------------

The plan of ``vref`` and ``fuse_read`` in *wakref architecture* was examined
against the requirements alone before any design work, and each finding
changed the plan as given in its fix. ``vref`` is now fitted, sized, drawn and
signed off with its reference testbenches and two faults
(``doc/benches.rst``). ``fuse_read`` is not built, so the coverage that needs
the read path is still planned.

1.1 Findings
============

The following table lists the findings of *Design review of the
architecture*, Section 1, and where each stands in this repository.

.. list-table::
   :header-rows: 1
   :widths: 14 9 27 27 23

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1, off-state leakage at ff_hot
     - high
     - At ff, 80 °C and 1.8 V with VSG = 0, a 0.42/0.35 µm ``pfet_01v8_lvt``
       leaks 240 to 310 nA and a 1/0.15 µm ``pfet_01v8`` leaks 33 nA. A 1 nA
       start-up residue is 5 % of the M_V current and shifts VREF by 5 to
       8 mV at the hot end only (the TC box is 3 mV), and six read bits with
       three short PMOS and a sense switch each draw about 240 nA against
       the 120 nA row.
     - Devices that are off in operation use no short-L lvt parts, but L of
       0.5 µm or more, hvt or stacks (*wakref architecture*, Section 2.1).
       The start-up residue must stay under 50 pA into any loop node, and
       the latched read path is given 30 nA.
     - Applied in ``designs/vref.toml``. The start-up uses a
       ``pfet_01v8_hvt`` stack of L = 20 µm units fed through a
       ``pfet_01v8_hvt`` switch, an ``nfet_01v8`` pull-down of L = 1 µm and
       ``nfet_01v8_lvt`` injectors of L = 4 µm, the trim inverters use
       L = 1 µm and the trim switches ``nfet_01v8`` of L = 0.5 µm. The dc
       bench prints ``startup_shift_mv``, the change of VREF at code 31 when
       the start-up circuit is removed, and ``startup_idd_na``, its supply
       current after start-up. The own rows ``startup_residue`` (0.3 mV) and
       ``startup_current`` (1 nA) judge them at every corner at VDD 1.2 and
       1.8 V and -20 and 80 °C. In the closing run of Section 9 they are at
       most 0.118 mV (fs, -20 °C, 1.8 V) and 0.0082 nA (sf, 80 °C, 1.8 V).
       At ff_hot alone the residue was 0.237 mV on the design of commit
       fa12a68 (``signoff run signoff/wakref.toml`` on that commit). Not
       built: ``fuse.idd_na`` at ff_hot, which needs the read path, and the
       one-device hand-check deck of a 0.42/0.15 µm ``pfet_01v8`` at ff and
       80 °C (about 2.5 nA).
   * - DR-2, junction leakage of contacted units
     - high
     - A 256-unit chain of 4 µm units with contacted diffusion loses 0.64 nA
       of its 18.2 nA at ff and 80 °C. Equation (30) then asks for an I_V of
       164 nA (IDD near 450 nA), and leaving the loss out lowers VREF by
       2.7 mV at 80 °C.
     - Series stacks are drawn as shared uncontacted diffusion and the
       netlist carries the drawn ad, as, pd and ps. The bias current is set
       by the simulated hot-end shift of the trimmed VREF (0.3 mV at most),
       with equation (30) printed beside it.
     - In part by the views, because ``wakref netlist`` writes the drawn
       ad, as, pd and ps and ``wakref layout`` draws series stacks as shared
       uncontacted diffusion. ``wakref size`` simulates the drawn load at
       ff, 80 °C and code 31 (67.00 µV, ``runs/size/README.md`` of commit
       7bce6b1), and the tc and dc benches run at ff_hot and sf_hot on the
       extracted netlist (``doc/benches.rst``). The unit test that
       simulates the generated M_V with its drawn geometry is not built.
   * - DR-3, fast ramp hides a dead start-up circuit
     - high
     - At ss_cold a 10 µs ramp to 1.2 V drives 2.4 to 6 nA of displacement
       current through the mirror diode, comparable to I, so a dead or
       miswired injector still starts the loop. A 10 ms ramp couples only 2
       to 6 pA, and a plain RC power-on pulse for the fuse read never forms
       on it.
     - The startup bench takes the worst of a 10 µs ramp, a 10 ms ramp and
       a start from the zero-current state. The power-on pulse of the read
       path must form on both ramps.
     - The startup bench takes the worst of the three cases at every
       corner, at most 4.25 ms at ss_cold in the closing run of Section 9
       (3.10 ms on the design of commit fa12a68). The fault
       ``startup_removed`` is caught by ``spec:startup`` in the same run,
       with 1000 ms at every corner.
       The fuse bench on the slow ramp is not built, because it
       needs the read path.
   * - DR-4, two-point V̂0 in equation (32)
     - high
     - At tt the slope of the chain rises from 41 to 180 µV/K over -20 to
       80 °C. A line through 27 and 80 °C puts V̂0 about 11 mV (27 codes)
       low, and the resulting code gives 71 ppm/°C where the best code gives
       39.
     - V̂0 is taken where the least-squares lines of codes 0 and 63 over the
       bench sweep intersect (Fig. 10 of the paper). A TC error budget is
       added, and the fit reports the quadratic term of V_T(T).
     - ``tests/test_measure.py``. On the synthetic family with a curvature
       of 0.8 µV/K² the V̂0 estimator picks the best box code exactly, and a
       line through 27 and 80 °C lands 8 codes off. The tcscan bench prints
       ``tc_best_ppm`` beside ``tc_ppm`` of the tc bench at every corner. In
       the closing run of Section 9 the code of equation (32) gives 21.24
       to 25.39 ppm/°C and the best code of the scan 16.97 to
       19.85 ppm/°C, and the code lands 4 or 5 codes above the best code at
       every corner, over the 2-code budget. On the design of commit
       fa12a68 the figures were 22.5 to 34.2 ppm/°C, 18.0 to 27.2 ppm/°C
       and 5 or 6 codes (``signoff run signoff/wakref.toml`` on that
       commit). Since commit ad4cfcb the tc and noise benches measure the
       steps of the trim at 27 °C (*Testbenches of vref*, Section 2), and in
       the closing run of Section 10 the code gives 17.94 to 22.41 ppm/°C
       and lands 2 codes above the best code at five corners and 3 codes
       above it at fs_cold. The kept tt sweeps of the former design still
       miss the budget by one code (``miss:trim:eq32_code``), and those of
       the present design meet it (Section 10). The quadratic term of V_T(T) is reported by ``wakref
       fit`` (1.082 µV/K² for ``nfet_01v8_lvt`` at tt,
       ``runs/fit/README.md``).
   * - DR-5, too few units from equations (26) and (29)
     - high
     - With the paper's inputs (3.65 µV/K, i_F of 37 to 59) equation (26)
       gives Δi_F = 0.67 and N_T = 88, and on sky130 (i_F about 18 to 25,
       20 ppm/°C) it gives N_T = 18. Both are short of the 63 trim units,
       while the paper's own chain has 106 + 63 = 169 = 63 x 59/22 units.
     - Δi_F = (i_FMAX - i_FMIN)/63 and N_T = 63 i_FMAX/(i_FMAX - i_FMIN).
       Equation (26) is kept as a bound, and a negative margin on it fails
       the tool.
     - ``tests/test_vref_equations.py``. The inputs of Table I of the paper (i_F of 37
       to 59, six bits) give Δi_F = 22/63, N_T = 169 and
       M_V = 106 + 32, 16, 8, 4, 2, 1, the bound of equation (26) is 0.67
       with a positive margin, and a bound set just under the step must
       fail. ``wakref size`` stops on a negative margin of equation (26),
       which is 0.6282 for the sized design (``runs/size/README.md`` of
       commit 7bce6b1).
   * - DR-6, read-path rows need its layout
     - high (schedule)
     - ``fuse_word``, ``fuse_supply_current`` and ``fuse_kick`` are binding on
       extracted netlists, so with the read-path layout deferred they stay
       pending and no release can be cut. A wildcard pending entry would
       also hide a bench that crashes.
     - The read-path layout, and after it the Liberty view of its latch,
       come before the first release (*wakref architecture*, Section 6).
       Pending entries name exact items once their benches exist.
     - Planned: ``signoff run --release`` at the first release, with no
       read-path entry pending. Not built yet.
   * - DR-7, kick row passes on ideal rails
     - medium-high
     - With an ideal VDD and node 0 as VSS, a read that keeps TRIM has no
       path into VREF and the bench reads about 0 µV. On silicon, six reads
       of 20 to 100 µA through 1 to 2.5 Ω of shared VSS metal give 0.15 to
       1.5 mV, and the default reltol allows about 0.6 mV of error on VREF.
     - The supply network of *wakref architecture*, Section 5.1 (2 Ω and
       2 nH on each side, 1 Ω of shared VSS until the layout gives its
       value) is used, with VREF taken against the bench ground, reltol of
       1e-5 in the kick deck and a sense-current budget in
       ``designs/fuse_spec.toml``.
     - Planned: the kick bench with the shared resistance at 0 and at 1 Ω,
       where the kick must scale with it, and the fault
       ``hold_follows_sense``, which must fail ``spec:fuse_kick``. Not built
       yet.
   * - DR-8, reversed trim sense
     - medium
     - When a high bit shorts its segment, code 63 gives the lowest VREF.
       Equation (32) counts up from V_out,MIN at code 0, so it clamps to 0 at
       every corner, or gives 52 ppm/°C at sf when 63 - c is applied.
     - The trim follows the sense of the paper, in which a high bit adds its
       segment and the switches are driven through inverters inside ``vref``
       (*wakref architecture*, Section 1.1).
     - Built into the netlist of ``vref``. ``tests/test_measure.py`` tests
       the code of equation (32) with VREF(0) below VREF(63), and the
       reversed case, which must fail, both for ``trimmed_tc`` and for the
       post script of the tc bench. The tc bench runs at every corner, and
       its post script accepted the sweeps of all six in the closing run of
       Section 10, where the trimmed TC is 17.94 to 22.41 ppm/°C (21.24 to
       25.39 ppm/°C with the mean step in Section 9, 22.5 to 34.2 ppm/°C at
       five corners on the design of commit fa12a68).
   * - DR-9, zero-TC check cannot sweep the M_V length
     - medium
     - A single ``nfet_01v8_lvt`` of L = 100 µm has no model ("could not find
       a valid modelname"), and a swept unit length crosses the bin edges at
       2, 4 and 8 µm, so the CI test fails or measures model steps.
     - M_V stays at unit geometry with its unit length inside one bin (8 to
       20 µm), and the inversion level is swept by the gain of a copy of the
       output branch. A probe with an ideal-mirror core put zero TC at
       i_F = 21.3 against 22.7 from a full-curve ACM fit, inside the 15 %
       tolerance, where a gm/ID point fit gave 9.0.
     - ``tests/test_zero_tc.py``, which runs in CI. It keeps M_V at unit
       geometry (4.5/8.5 µm) and sweeps the gain of a copy of the output
       branch into a chain of 50 units. With the repaired extraction of
       Section 4 the check passes at every corner (``doc/sizing.rst``,
       Section 3).

1.2 Checked without a fault
===========================

The items in the following table were checked and led to no change of the
plan.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Result
   * - Halved M4
     - The core current rises 4.8 to 5.2 times on the paper's counts
       (``tests/test_vref_equations.py``), and by equations (14) and (17) about
       5.2 times on the design of commit 04dfbf6 and about 4.8 times on this
       design (the note of ``tests/faults/m4_halved.patch``), so
       ``spec:tc_trimmed`` fails at any trim code. The fault ``m4_halved``
       (M4 of 15 instead of 29 units) is caught by ``spec:tc_trimmed`` in
       the closing run of Section 9, with 259 to 432 ppm/°C at the six
       corners.
   * - Headroom at 1.2 V, ss, -20 °C
     - The review put the PMOS gate node near 0.65 V. That predates the
       standard-threshold mirror, whose gate node fell to 0.21 V (DR-12,
       Section 5). With the stacked lvt mirror GP sat at 0.527 V at ss,
       -20 °C and 1.2 V, and at 0.479 V at sf, -20 °C, on the netlist of
       commit f7b7c85 (``python3 runs/probes/headroom/op.py``, *vref voltage
       reference*, Section 1). The own row ``headroom`` covers it at every
       corner. In the closing run of Section 9 its least margin at ss_cold
       is 42.0 mV, of M2c.
   * - Area
     - The review estimated about 27,000 µm² with dummies, rings and
       wiring, before the MIM capacitor. The drawn block is 36,161 µm²,
       including the 48 MIM tiles over both arrays (closing run of
       Section 9), against the limit of 50,000 µm². The design of commit
       04dfbf6 gave 39,271 µm².
   * - Noise
     - The gate capacitance of M_V places a pole near 1 kHz. White noise was
       estimated near 50 µVrms and flicker noise 10 to 20 µVrms, so the
       noise study decides whether the MIM capacitor earns its area. The
       noise bench gives 81.4 to 85.9 µVrms with 48 MIM tiles (closing run
       of Section 9) and gave 82.3 to 87.8 µVrms on the design of commit
       04dfbf6 (closing run of Section 5), well above that estimate.
   * - CI time
     - Fits within 60 minutes, with little slack once the zero-TC sweep,
       the short study and the tighter kick tolerance are added.
   * - Skewed corners
     - The ``sf`` section of the PDK holds fast NMOS and slow PMOS, opposite
       to its header comment. The locked corners cover both skews.

----------------------------
2. Second review of the plan
----------------------------

A second reading of the plan and the specification raised the cases below
against the read path. Each was probed by the shortest simulation or script
that shows it (``runs/probes``), and every case held. Because ``fuse_read`` is
not built yet, each rule was placed in the read path's requirements
(``doc/fuse_read.rst``, Section 2) and each figure that a rule adds was
written into ``signoff/wakref.toml`` as a row of the project's own, open in
``signoff/pending`` until the block and its testbenches exist.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24 26

   * - Case
     - Failing case and probe
     - Rule
     - Covered by
   * - 1, read margin below the latch offset
     - A 5 mV read margin passes at all five corners without mismatch, but a
       1/0.5 µm pair has a pair sigma of 9.6 mV (nfet) and 11.0 mV (pfet),
       so 31 % of bits misread (``runs/probes/fuse_offset``, 200 samples,
       seed 7).
     - The read margin is at least six sigma of the simulated latch offset,
       and ``wakref size-fuse`` fails otherwise. ``word_errors`` is also
       counted over fixed-seed mismatch samples at every corner.
     - Own row ``fuse_word_mismatch`` (20 samples at each corner) and the
       sizing check. Not built yet.
   * - 2, no re-arming after a supply dip
     - After a 1 ms dip to 0.2 V, an RC power-on capacitor keeps 0.44 to
       0.48 V, no second pulse forms, and at ff and 80 °C the latch has lost
       its word (``runs/probes/por_rearm``).
     - The power-on detector re-arms at every supply where the hold latch
       can lose its word. The fuse testbench repeats the power-up after
       1 ms dips to 0, 0.1, 0.2 and 0.3 V. The startup testbench does not
       repeat the power-up after a dip.
     - Own row ``fuse_rearm``. Not built yet.
   * - 3, start-up time without the read
     - A read 20 ms after the ramp moves VREF by up to the trim span
       (38.7 mV at 27 °C between codes 0 and 63 of the present design at
       tt, 80 mV on the first cut) after the startup testbench has already
       settled (``runs/probes/fuse_settle``).
     - VREF with ``fuse_read`` attached stays within 1 mV of its final
       value from 10 ms after the ramp. A case that does not adds six to
       ``word_errors``.
     - Own row ``fuse_settle`` (``fuse.t_settle_ms``, at most 10 ms). Not
       built yet. After a dip ``vref`` alone misses the row, so the read
       path alone will not meet it (*vref voltage reference*, Section 1).
   * - 4, patterns blind to equal-parity swaps
     - The patterns 000000, 111111, 101010 and 010101 miss 35 of 719 bit
       permutations and 693 of 45,936 shared-fuse wirings
       (``runs/probes/fuse_patterns``).
     - The fuse testbench adds 001100 and 110000, which catch all of them.
     - The fuse testbench, by ``spec:fuse_word``. Not built yet.
   * - 5, kick measured on a mostly blown word
     - The kick is 216 µV for a 72 µA read with all links intact and
       108 µV for 36 µA with all blown, because VREF is measured against the
       bench ground through the common 3 Ω (``runs/probes/kick_return``).
     - ``kick_uv`` is the worst of the words 000000, 111111 and 101010, and
       the peak read current times the whole common VSS resistance (3 Ω)
       stays under 75 µV.
     - The kick testbench, by ``spec:fuse_kick``, and the read current of
       ``designs/fuse_spec.toml``. Not built yet.

------------------------------
3. Findings of the design work
------------------------------

Two cases found in the simulation of the sized design changed ``vref``.
They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 30 28 26

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - lvt mirror in triode at fs and 80 °C
     - The mirror diode MP2 takes its gate from the drain of its cascode, so
       its V_SG must hold the saturation voltages of both. The
       ``pfet_01v8_lvt`` unit runs at V_SG = 0.164 V at fs and 80 °C, which
       leaves MP2 in triode, puts 1.8 % between the mirror branches and lets
       VREF rise 8.0 mV from 27 to 80 °C (``runs/probes/mirror_fs``).
       ``tc_trimmed`` gave 91.3 ppm/°C at fs_cold in the sign-off run on
       that design.
     - The mirror, its cascodes and the PCAS stack use the standard-threshold
       ``pfet_01v8`` unit of 0.8/20 µm, which runs at V_SG = 0.754 V, and
       the rise is 0.85 mV (same probe). The stretch row ``supply_0v9`` is missed in exchange
       (``doc/vref.rst``, Section 1).
     - The tc bench at fs_cold, by ``spec:tc_trimmed``, which gave
       22.5 ppm/°C there on that design. The mirror is now built of stacked
       ``pfet_01v8_lvt`` units again, with a plain diode and no cascodes
       (Section 5). A stack of four units at fs and 80 °C runs at
       V_SG = 0.297 V at 1.5 nA and its current at 0.3 V of V_SD lies
       within 0.3 % of that at 0.5 V (``python3
       runs/probes/headroom/stack.py`` at commit f7b7c85), and the tc bench
       gives 25.08 ppm/°C at fs_cold in the closing run of Section 9
       (24.66 ppm/°C on the design of commit 04dfbf6, Section 5).
   * - Leakage of the start-up injectors
     - With injectors of L = 1 µm, the dc bench of a sign-off run in the
       work of commit fa12a68 moved VREF by 0.36 mV at ff, 80 °C and 1.8 V
       when they were removed, over the 0.3 mV of the residue row.
     - Injectors of L = 4 µm, which gave 0.237 mV at ff_hot on the design
       of commit fa12a68 (``signoff run signoff/wakref.toml`` on that
       commit).
     - The own row ``startup_residue`` of the dc bench, judged at every
       corner at VDD 1.2 and 1.8 V and -20 and 80 °C since commit 2d4dacc.
       In the closing run of Section 9 it binds at fs, -20 °C and 1.8 V
       with 0.118 mV, and gives 0.101 mV at most at ff_hot.

----------------------------------
4. Review of the changed plan
----------------------------------

After the first sized design, the plan was changed and read again against the
requirements (*Design review of the architecture*, Section 3). The rows below
cover the findings that this repository has acted on so far, with the zero-TC
miss that led to them.

.. list-table::
   :header-rows: 1
   :widths: 16 9 27 24 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Zero-TC miss traced to the extraction
     - high
     - The first fit took I_SQ, n and V_T from a full-curve fit at
       V_DS = 1 V, where the model's barrier lowering adds 17 % to the
       unit's current at V_G = 0.285 V. It returned I_SQ = 209.0 nA and
       n = 1.386 at tt and 30 °C, so equation (11) gave 20.14 against 9.00
       swept on the chain, and the core seemed to deliver 0.45 of its ACM
       current.
     - I_SQ and V_T are taken at the ACM point (g_m/I_D at 0.531 of its
       weak-inversion value at V_DS = U_T/2), n from a diode sweep over the
       levels 5 to 50, sigma from the V_DS dependence. The check is split
       into a model check (one unit) and a circuit check (the chain fed by
       the core, with the chain's n and the core's temperature law). I_SQ
       is now 102.6 nA at tt and 30 °C at the 4.5 µm unit (*ACM fit of the unit
       devices*).
     - ``tests/test_zero_tc.py`` in CI: model check 1.083 to 1.086 at the
       five corners on the fit of the 4.5 µm unit (1.069 to 1.072 on that
       of the 4 µm unit), against 15 %. The circuit check gave 0.999 to 1.014 on
       the cascoded core of commit 7363c8a and 1.159 to 1.210 on the core
       before the noise study (Section 5), a listed miss then. On the core
       of commit 04dfbf6 (M4 of 30 units) it gave 0.948 to 0.989 and was
       met (*Sizing of vref*, Section 3). The
       second geometry, 2/16 µm, gives 1.014 to 1.019 outside CI
       (``runs/fit/second_geometry.md``). ``tests/test_extract.py`` recovers
       I_SQ, n and sigma within 1 % from synthetic curves, and
       ``tests/test_zero_tc.py`` tests the 15 % bound just past either side.
   * - DR-10, trim range centred on equation (11)
     - critical
     - With the repaired extraction, equation (11) gives 24.66 at tt while
       the chain fed by the drawn core has its zero at 17.91
       (``tests/test_zero_tc.py``). A trim range centred on equation (11)
       would leave the zero below code 0.
     - ``wakref size`` places only its first plan on a prediction, and that
       is the circuit prediction, not equation (11). The range is centred
       on the swept levels of the last round, and the tool stops when a
       corner's swept zero lies more than 31.5 minus four standard
       deviations of the code from code 31.5.
     - ``tests/test_vref_equations.py`` (``test_trim_codes_just_past_the_room`` and
       the tests beside it), and the sizing run of *Sizing of vref*,
       Section 2 (commit 7bce6b1), whose codes lie at 29.7 to 33.2 with a
       room of 5.7 codes either side of 31.5. The 200-sample report of this
       design is given in Section 9.

-------------------------------
5. Repairs of the sized design
-------------------------------

A review of the signed-off design of commit c604969, outside this repository,
found four cases beside DR-12 of *Design review of the architecture*. Every
binding row still passed at the five corners, so they were weaknesses that
the corners without mismatch did not show. The design was reworked and sized
again by ``wakref size``, and the rows below name the figures of the reworked
design of commit f7b7c85 with the run that made each, except where a row
names another commit or the closing run of Section 9. The design was then
laid out again (Section 6), given the unit width and capacitor of the noise
study (Section 7) and sized again at commit 7bce6b1 (Section 9). The table
after the rows gives the closing run ``signoff run signoff/wakref.toml`` on
the extracted netlist of the design of commit 04dfbf6, which ended in
``SIGNOFF OPEN`` with only the rows of ``fuse_read`` open.

.. list-table::
   :header-rows: 1
   :widths: 15 29 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - DR-12, headroom at 1.2 V
     - The standard-threshold mirror ran at V_SG = 0.99 V at ss and -20 °C,
       so at 1.2 V GP sat at 0.211 V and PCAS at 0.088 V, and M5c had
       2.6 mV across it. M5c and the mirror units were short of saturation
       at every corner, and the self-cascode M1c at the hot ones
       (``runs/probes/headroom``, Section 1, on the design of commit
       39793de).
     - The mirror is built from stacks of four ``pfet_01v8_lvt`` units of
       0.42/20 µm without cascodes, so the PCAS branch and its bias stack
       are gone. M1 is a plain diode, M1c a diode stacked on it whose gate
       GC biases the cascode M2c (*vref voltage reference*, Section 1).
       The largest V_SG of the diode stack, 0.767 V at sf and -20 °C
       (``python3 runs/probes/headroom/stack.py``), leaves GP 0.43 V above
       VSS at 1.2 V.
     - The own row ``headroom`` (dc bench, VDD = 1.2 V at every corner and
       at sf_cold): least margin 21.7 mV, of M2 at sf, 80 °C and 1.2 V
       (sf_hot and sf_cold), and 104.3 mV at sf, -20 °C. The operating
       points of the core at seven conditions at 1.2 V are tabled in *vref
       voltage reference*, Section 1 (``python3
       runs/probes/headroom/op.py``). In the closing run of Section 9 the
       least margin is 37.8 mV, of M2 at sf_hot, and 41.1 mV, of M2c, at
       sf_cold.
   * - The cold skew crossing, sf, -20 °C, 1.8 V
     - The review found the line row missed there, 0.587 %/V with a lowest
       supply of 1.19 V. No corner of the configuration ran this case.
     - The own corner ``sf_cold`` (sf, 1.8 V, -20 °C) of
       ``signoff/wakref.toml``, at which every row without a list of
       corners runs, the dc bench with its headroom at 1.2 V and the line
       bench among them.
     - The line row at sf_cold: 0.407 %/V, with a lowest supply of 1.02 V.
       Every binding row meets its limit there (table below). In the
       closing run of Section 9 sf_cold gives 0.285 %/V, the largest line
       sensitivity of the six corners, and a lowest supply of 1.06 V.
   * - Trim range against mismatch
     - The allowance of the first sizing was three standard deviations of
       3.2 codes, converted by equations (24) and (25), which carry the
       model's error. 200 samples of that design on its extraction spread
       the code with a standard deviation of 7.69 codes (the report of
       ``runs/mc`` at commit 7363c8a, seed 2412), so four standard deviations below
       its mean would have reached code -7.
     - ``wakref size`` takes the spread of the code of equation (32) itself,
       found as the tc bench finds it over 400 fixed-seed mismatch samples
       at tt, unrounded and not held to 0 to 63, and holds four standard
       deviations of the code on each side of code 31.5 at every corner. It
       sizes again while the spread of the new design is more than 3 % above
       the one it was sized for (*Sizing of vref*, Section 1.3, commit
       7bce6b1). The fix of commit f7b7c85 converted the spread of the
       untrimmed slope over 40 samples by the simulated change of slope with
       level (16.985 µV/K per unit of i_F, where equations (24) and (25) give
       13.903).
     - ``tests/test_vref_equations.py`` (a code just past the room),
       ``tests/test_spec.py`` (garbled input),
       and the 200-sample report of this design, ``runs/mc/README.md``
       (``python3 runs/mc/mc.py --samples 200 --seed 6121 --cores 6``,
       extracted netlist of commit 7bce6b1, tt): mean code 30.7, standard
       deviation 7.43 codes, codes 8 to 47, no sample clamped, worst
       trimmed TC 32.4 ppm/°C and none over 50. Four standard deviations
       reach codes 1.0 and 60.4, so they fit on both sides. The sizing
       predicted 6.46 codes, 0.869 of that report and outside the 10 %
       asked of it, which stands as ``miss:sizing:spread_prediction`` in
       ``signoff/pending``. On the design of commit 04dfbf6 the slope
       conversion predicted 7.00 codes where 200 samples gave 8.17 (seed
       2412, codes 9 to 51), and four standard deviations did not fit
       about the nominal code 30. The design before the noise study gave
       9.27 codes and one sample clamped at code 0.
   * - Start-up current after start-up
     - The VREF-gated pull-up stayed on and drew 7.99 nA of 30.99 nA at ff,
       80 °C, 1.8 V and code 31 on the schematic of the former design
       (``python3 runs/probes/headroom/pullup.py`` on that design).
     - The pull-up SUPU is fed through the switch SUSW, whose gate SUK a
       copy of the mirror pulls to VDD once the loop runs. SUSW is a
       ``pfet_01v8_hvt`` device: an lvt switch of 0.6/1 µm left 1.54 nA at
       ff_hot (over the row) and 4.37 nA at fs, 80 °C, 1.8 V, in the dc
       bench of the sign-off run before this change.
     - The own row ``startup_current``, at ff_hot on the design of commit
       f7b7c85: 0.0044 nA, with 0.141 mV of ``startup_residue`` against
       0.3 mV. A second simulation on that design, ``python3
       runs/probes/headroom/pullup.py``, gave 1.319 pA through the pull-up
       at the same corner. Both rows are now judged at every corner at VDD
       1.2 and 1.8 V and -20 and 80 °C (Section 9). In the closing run of
       that section ``startup_current`` is at most 0.0082 nA (sf, 80 °C,
       1.8 V), and at fs, 80 °C and 1.8 V, where the lvt switch leaked
       most, it is 0.0027 nA with a residue of 0.082 mV.
   * - Leakage of a GP injector (found in this work)
     - An ``nfet_01v8`` injector that pulled GP down leaked at ff and
       80 °C, mostly by GIDL with about 1.5 V between GP and its gate at
       VSS, and moved VREF by more than the 0.3 mV of the residue row on
       the schematic of an intermediate variant (that run is not kept).
     - Three ``nfet_01v8_lvt`` injectors feed GC, G34 and G12 from SUI,
       which the switch SUIS connects to VDD, and none touches GP.
     - ``startup_residue`` (above), and the startup row at every corner:
       3.46 to 5.76 ms against 10 ms on the design of commit f7b7c85, and
       2.68 to 4.25 ms in the closing run of Section 9.
   * - Zero-TC level of the first repair
     - The repair on the branch ``wip/issue-11`` (M1 a plain diode, M2c
       gated by VREF) sized to a zero-TC level near 9.5 and a branch current
       of 1.96 nA, and failed its sign-off. A row of this table said that
       its core delivered 0.56 of the prediction because the diode MP2 ran
       at a V_SD of V_SG. No run here isolated that cause, so that
       explanation is withdrawn.
     - The reworked core stacks M1c on M1 and gives M1 and M2 nearly one
       V_DS (V(D2) 16 to 25 mV above V(G12) at 1.2 V). Its zero-TC level
       was 18.14 at tt with the 4 µm unit and 19.83 after the noise study
       (``runs/size/README.md`` of commit 04dfbf6). On that design it
       delivered 0.92 to 0.94 of the current of equations (14) and (17)
       from -20 to 80 °C (``python3 runs/hand/core_current.py`` on commit
       04dfbf6, *vref voltage reference*, Section 2.3).
     - The sizing run of commit f7b7c85. The circuit check of
       ``tests/test_zero_tc.py`` missed on that core, 1.159 to 1.210
       against 15 %. On the core sized after the noise study (commit
       04dfbf6, M4 of 30 units, 4.5 µm unit) it gave 0.948 to 0.989 and
       was met (*Sizing of vref*, Section 3).
   * - Restart with SUK high (found in this work)
     - Once the loop runs, SUQ holds SUK at VDD and both start-up switches
       are off. A loop that dies while the supply stays up leaves SUK high,
       and then only leakage can pull SUK low or ST high.
     - None yet. Every power-up starts with SUK low, held by SUC.
     - Not covered. ``python3 runs/probes/startup_latch/latch.py`` starts
       the startup transient with SUK at VDD and settles in 4.80 to 8.81 ms
       at five corners, with no result at fs_cold, but its other nodes start
       at 0 V and kick the loop (``runs/probes/startup_latch``), so it does
       not decide the case.

The figures of the closing run on the design of commit 04dfbf6 at each
corner are given in the following table. The supply current is the largest
of the dc bench's four points of VDD and temperature, and the headroom the
least margin at 1.2 V over the two temperatures of the corner's dc runs.

==========  ========  ========  ========  ========  ========  ========  =========
figure      tt        ss_cold   ff_hot    sf_hot    fs_cold   sf_cold   limit
==========  ========  ========  ========  ========  ========  ========  =========
tc, ppm/°C  21.11     23.87     23.11     21.70     24.66     24.39     50
trim code   30        30        31        31        28        32
line, %/V   0.237     0.239     0.261     0.247     0.273     0.307     0.5
VDD min, V  0.87      1.04      0.81      0.87      0.96      1.05      1.2
IDD, nA     23.41     23.08     23.77     23.38     23.53     23.38     120
noise, µV   84.4      83.7      87.1      87.8      82.3      85.3      150
start, ms   3.52      4.87      3.02      3.24      4.58      4.36      10
headroom    60.9      58.6      42.9      33.4      88.7      33.4      ≥ 0 mV
==========  ========  ========  ========  ========  ========  ========  =========

``startup_residue`` is 0.084 mV and ``startup_current`` 0.0068 nA at ff_hot,
the only corner at which that run judged them. The area is 39,271 µm²
against 50,000 µm² (Section 6). The stretch rows: ``supply_0v9``
is missed at ss_cold (1.04 V), fs_cold (0.96 V) and sf_cold (1.05 V),
``psrr_1k`` is missed at every corner (35.2 to 36.9 dB against 40 dB),
``tc_mismatch`` is met (20.7 to 28.8 ppm/°C over 40 samples at tt) and
``tc_best`` is met (16.6 to 19.5 ppm/°C). The faults ``m4_halved`` and
``startup_removed`` are caught by ``tc_trimmed`` and ``startup``. The
closing run of the present design is given in Section 9.

--------------------------
6. Review of the layout
--------------------------

A render of the generated layout of commit c604969, outside this repository,
found the cases below. The floor plan was drawn again, and each row names the
test or run that covers it with the commit of each figure.

.. list-table::
   :header-rows: 1
   :widths: 15 29 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - No common centroid
     - M1 sat at the edge of the M2 group, M3 and M4 were centred in y
       only, and the mirror branches were separate islands across 169 µm,
       while the loop amplifies a mirror error about nine times.
     - Five core rows about the middle of the array: M3 halves outside, M4
       thirds inside, every stack centred, M2 pairs beside them and the two
       M1 units beside M4B. The mirror stacks two to a row, the upper half
       the lower turned by 180° (*vref voltage reference*, Section 3).
     - ``test_core_devices_share_one_centroid`` and
       ``test_mirror_branches_share_one_centroid`` of
       ``tests/test_views.py`` (centroids within 10 nm), and the gradient
       check below. M4 of 29 units was first drawn as thirds of 10, 10 and
       9 units at commit 7bce6b1, which put its centroid 0.23 µm below that
       of M3 and failed the first test. The outer thirds are now equal
       (10, 9 and 10 units, *vref voltage reference*, Section 3.1).
   * - Linear gradient
     - The trim step of the large M_V segments and the core both moved with
       a gradient. On the floor plan of commit 133bf1a, 0.1 mV/µm along x
       moved VREF by −6.08 mV at code 0 and the trimmed TC by
       +3.72 ppm/°C (``runs/gradient/old.md``).
     - Every segment of two units or more is halved, its halves
       point-symmetric about the middle of the array, and the fixed part of
       M_V is halved below and above the core.
     - ``wakref gradient --label new`` (``runs/gradient/new.md``, run at
       commit 4ea4e56): +0.548 mV along x and −1.045 mV along y at code 0.
       The trim moves by 3 and 1 codes and the trimmed TC by +2.28 and
       +0.96 ppm/°C. On the design of commit 04dfbf6 the same check gave
       +0.26 and −1.06 mV, with 3.6 to 3.8 ppm/°C after a trim that moved
       by 2 and 3 codes (*vref voltage reference*, Section 3.4).
       ``test_segment_halves_sit_about_the_middle_of_the_array``.
   * - Short dummy rows
     - The top and bottom dummy rows were 142 µm long, shorter than the
       array, so the ends of longer rows were exposed.
     - The dummy rows span the array, and every row of unit devices is
       completed with dummy units to the array width.
     - ``test_rows_end_in_dummies_and_dummy_rows_span_the_array``.
   * - Ring contacts
     - Each guard ring, and every tap strip with it, reached metal1 through
       one contact at its lower left corner.
     - A metal1 ring over each guard ring, contacted every 2 µm, and every
       tap strip joined to the ring at both ends.
     - ``test_rings_are_contacted_along_their_length``, and DRC and LVS of
       ``signoff run signoff/wakref.toml``.
   * - Ports inside the cell
     - The port labels were on metal1 inside the spine field.
     - VDD and VSS on the top edge, TRIM5 to TRIM0 and VREF on the left
       edge from the top down.
     - ``test_ports_sit_on_the_cell_edge_in_routing_order``.
   * - Area
     - 47,917 µm², of which about 14 % was the spine field and about
       3,900 µm² the half-empty trim and inverter rows.
     - Tracks over the diffusion of unit rows, supply taps and dummy gates
       tied by local interconnect, links between neighbouring rows instead
       of spines, the PMOS inverters after the pull-up and a spine pitch of
       0.46 µm.
     - ``vref.area_um2`` of ``signoff run signoff/wakref.toml``: 37,264 µm²
       with the 4 µm unit (commit 488c2dd), 39,271 µm² for the design of
       commit 04dfbf6 and 36,161 µm² for this design (closing run of
       Section 9), and ``test_area_of_the_floor_plan_meets_its_goal`` (40,000 µm² with the 4 µm unit and four tiles).
   * - Antennas
     - ``signoff`` does not judge antennas.
     - Magic's antenna check before every sign-off (``make antenna``).
     - ``tests/test_antenna.py`` (a 100 µm gate wire is flagged, a wire just
       past the metal1 limit is flagged and one just under passes). Magic
       does not apply its poly, licon and cut rules, so those are not
       checked (README, Section 1.1).

--------------------------
7. Noise study
--------------------------

The study of bias current and MIM capacitance against noise of
*Design review of the architecture*, DR-13, is built as ``wakref optimize``
(*vref voltage reference*, Section 4).

.. list-table::
   :header-rows: 1
   :widths: 15 29 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - DR-13, the branch current is no free variable, and a large capacitor
       breaks the start-up row
     - With the unit and the chain length fixed, a branch current away from
       the design value runs the chain far from its zero-TC level, outside
       the trim range. 75 pF of MIM and M_V gate at 4.8 nA take about 9.4 ms
       to reach 0.6 V, so a start from the zero-current state can pass
       10 ms.
     - The study varies the unit width, with L kept at 8.5 µm, and the
       count of MIM tiles. Every count of the sized design stays, so every
       inversion level stays and the current follows the width. A trial
       that breaks the TC, line or supply-range row at any corner, or whose
       start from the zero-current state at ss_cold passes 10 ms, is
       infeasible.
     - ``tests/test_optimize.py`` (a trial just past each of the four
       constraints is infeasible and one just inside is feasible,
       non-dominated sorting in either order, a garbled trials or settings
       file fails), ``make optimize-check`` in CI (the first trial is
       simulated again and must match ``runs/optimize/trials.csv``), and
       the sign-off of the chosen point. Over the 64 trials of
       ``runs/optimize`` no constraint was active: the slowest start was
       6.56 ms and the largest line sensitivity 0.478 %/V, at W = 2.5 µm.

------------------------------
8. Review of the third plan
------------------------------

The plan gained the review repairs, a designer's own spec taken to a verdict,
the latch cell with its own configuration and the release with its
datasheet, and was read again against the requirements (*Design review of
the architecture*, Section 4). The rows below give where each finding
stands. Open rows name the issue that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 15 29 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - DR-15, the fuse bench on the 10 ms ramp does not fit the CI hour
     - Six patterns and two blown values on the 10 ms ramp at six corners
       are 72 slow power-ups of 20 ms or more with ``vref`` attached, over
       100 minutes on 2 cores before the mismatch runs, the bit-swap fault
       and the kick bench.
     - Patterns and blown values are read on the 10 µs ramp, and the 10 ms
       ramp reads one word per corner (101010 with the blown links at
       10 kΩ). A mismatch run ends once the word is latched, and one
       power-up of both cells on each ramp is timed before the bench is
       built.
     - Open, issue 23 (the fuse bench). The bench time of ``vref`` was cut
       first (*Testbenches of vref*, Section 8).
   * - DR-16, a regenerated case of equation (32) would replace a failing
       one
     - The test of the 2-code budget of equation (32) fails on the sweeps of
       ``tests/cases/measure/vref_tt`` (5 codes, 3 codes since the steps
       are measured at 27 °C). Regenerating them from the
       present design under a strict xfail either fails CI on an
       unexpected pass or drops the failing case.
     - The former sweeps stay as their own case under a strict xfail and
       the row ``miss:trim:eq32_code``. The sweeps of the present design are
       written by ``tests/cases/measure/make_vref_case.py`` into
       ``tests/cases/measure/vref_tt_present`` and judged by a test of
       their own.
     - ``test_trim_code_near_best_code_on_former_vref`` (strict xfail) and
       ``test_trim_code_near_best_code_on_present_vref`` of
       ``tests/test_measure.py``.
   * - DR-17, a designer's own design cannot pass the project's
       configuration
     - The faults of ``signoff/wakref.toml`` patch the repository's design
       and rebuild its views, while the benches read the designer's netlist
       and GDS, so both faults go uncaught and the verdict is
       ``SIGNOFF FAIL``. The dc bench reads the fixed fit folder
       ``runs/fit``.
     - ``wakref config`` writes a configuration of the designer's own
       beside the design, with the same benches and rows, limits of its own
       and no faults, and the fit folder reaches the dc bench through
       ``--fits``. Paths in a specification are read against its folder.
     - The second specification of the README, Section 2 (the unit 5.0 µm
       wide), taken through that command sequence in a folder outside a
       clean clone with an empty HOME, at commits a7f139f (fit) and 51a48bd
       (every later step): ``SIGNOFF OPEN`` with every row of ``vref`` met
       and only the rows of ``fuse_read`` open, and the clone's
       ``git status`` clean afterwards. ``tests/test_config.py`` tests the
       configuration it writes.
   * - DR-18, the read path never runs at the crossings
     - The read compares poly resistors through transistor latches, and the
       locked corners move both together, so ss with low R and C and ff with
       high R and C are never simulated for the read.
     - One 10 µs-ramp read of the six patterns and the kick on both
       extracted cells at every crossing, in ``runs/crossings/``. The row
       ``unbuilt:run:fuse_crossings`` stands in ``signoff/pending`` until
       then.
     - Open, issue 25.
   * - DR-19, the kick bench after the layout would model the wrong return
     - The drawn VSS wiring of ``fuse_read`` lies inside its rc netlist on
       its own side of its VSS pin. Put in place of the shared 1 Ω, it makes
       the bench easier whenever it is under 1 Ω, and the hand figure counts
       it twice.
     - The shared 1 Ω stays as a floor-plan assumption until a top cell that
       abuts both blocks is drawn and extracted with wire resistance, and
       R_wiring of the hand figure is read from the rc netlist alone.
     - Open, issue 25.

------------------------------
9. Repairs of the third review
------------------------------

The review of main at commit e9ba4ea, outside this repository, which also
led to the third plan of Section 8, asked for the repairs below. The design
of commit e9ba4ea is that of commit 04dfbf6. The reference was then sized
again by ``wakref size`` at commit 7bce6b1 (*Sizing of vref*, Sections 1.3
and 2) with the 4.5/8.5 µm unit, M1 of 2 parallel units, M2 of 16, M3 of 20
in series, M4 of 29 in series, M_V of 98 fixed units and segments of 32,
16, 8, 4, 2 and 1 units, and 48 MIM tiles of 20 × 20 µm.

The closing run ``signoff run signoff/wakref.toml --out build/signoff/closing``
was made on the extracted netlist of commit 4ea4e56, the design of commit
7bce6b1 with the M4 thirds of 10, 9 and 10 units. It ended in ``SIGNOFF OPEN`` with only the
rows of ``fuse_read`` open. Lock, DRC, LVS and pex passed, and both faults
were caught. Its figures at each corner are given in the following table.
The supply current, ``startup_residue`` and ``startup_current`` are the
worst of the four points of VDD 1.2 and 1.8 V and -20 and 80 °C, and the
headroom is the least margin at 1.2 V in the dc run of the corner.

================  ========  ========  ========  ========  ========  ========  =========
figure            tt        ss_cold   ff_hot    sf_hot    fs_cold   sf_cold   limit
================  ========  ========  ========  ========  ========  ========  =========
tc, ppm/°C        22.02     21.24     25.39     25.27     25.08     25.23     50
trim code         31        30        32        32        29        33
best code         27        26        27        28        24        28
tc_best, ppm/°C   17.53     17.01     18.10     17.06     19.85     16.97
line, %/V         0.222     0.225     0.244     0.231     0.257     0.285     0.5
VDD min, V        0.88      1.06      0.82      0.88      0.98      1.06      1.2
IDD, nA           26.37     26.00     26.77     26.36     26.48     26.36     120
noise, µVrms      83.1      82.6      85.2      85.9      81.4      84.6      150
start-up, ms      3.09      4.25      2.68      3.00      3.98      3.76      10
headroom, mV      134.4     42.0      47.3      37.8      223.0     41.1      ≥ 0
residue, mV       0.108     0.112     0.101     0.097     0.118     0.097     0.3
start-up IDD, nA  0.0046    0.0024    0.0071    0.0082    0.0027    0.0082    1.0
PSRR 1 kHz, dB    35.2      35.9      34.5      34.6      36.0      35.7      ≥ 40
================  ========  ========  ========  ========  ========  ========  =========

The area ``vref.area_um2`` is 36,161 µm² against 50,000 µm². The stretch
rows: ``supply_0v9`` is missed at ss_cold (1.06 V), fs_cold (0.98 V) and
sf_cold (1.06 V), ``psrr_1k`` is missed at every corner (34.5 to 36.0 dB
against 40 dB), ``tc_mismatch`` is met (20.79 to 34.82 ppm/°C over 40
samples at tt) and ``tc_best`` is met (16.97 to 19.85 ppm/°C). The fault
``m4_halved`` is caught by ``tc_trimmed`` (259 to 432 ppm/°C) and
``startup_removed`` by ``startup`` (1000 ms at every corner).

The repairs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 29 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Start-up rows at one corner
     - ``startup_residue`` and ``startup_current`` were judged at ff_hot
       alone, where the start-up was taken to leak most. An off switch
       leaks more at fs than at ff, and the lvt SUSW of a variant in the work
       of commit f7b7c85 drew 1.54 nA at ff, 80 °C and 1.8 V against 4.37 nA
       at fs, 80 °C and 1.8 V (Section 5).
     - Both rows are judged at every corner at VDD 1.2 and 1.8 V and -20
       and 80 °C, the points of ``supply_current`` (``signoff/wakref.toml``,
       commit 2d4dacc).
     - The closing run above. ``startup_residue`` binds at fs, -20 °C and
       1.8 V with 0.118 mV against 0.3 mV, and ``startup_current`` at sf,
       80 °C and 1.8 V with 0.0082 nA against 1 nA (sf_hot and sf_cold
       share that point). At fs, 80 °C and 1.8 V they are 0.082 mV and
       0.0027 nA.
   * - Choice of the least margin in the dc bench
     - The dc bench prints the least margin of each role and the least of
       all as ``headroom_mv``, and no test gave it unequal margins with the
       least one first and last, so a bench that kept the first or the last
       device of a role would have passed.
     - A test of the choice inside the dc bench itself, on the extracted
       test netlist with the printed operating point replaced by device
       currents that make one device of a role the least, first in its role
       in one case and last in the other.
     - ``test_dc_prints_the_least_margin_in_either_order`` of
       ``tests/test_bench.py`` (commit 14616fe), which checks
       ``headroom_mv`` and the device printed for every role. The closing
       run gives 37.8 mV, of M2 at sf_hot.
   * - Trim range against mismatch, attempt 3
     - 200 samples of the tc bench on the extraction of the design of
       commit e9ba4ea spread the code with 8.17 codes (seed 2412), 1.17
       times the 7.00 codes that the sizing converted from 40 samples of
       the untrimmed slope, so four standard deviations did not fit about
       the nominal code 30 (attempt 2, Section 5).
     - The sizing takes the spread of the code of equation (32) itself
       over 400 samples and sizes again until it settles (*Sizing of vref*,
       Section 1.3, commits 013254c and 7bce6b1). It gives 6.46 codes and a
       room of 5.7 codes either side of 31.5.
     - ``runs/mc/README.md`` (``python3 runs/mc/mc.py --samples 200 --seed
       6121 --cores 6``, extraction of commit 7bce6b1, tt): mean code 30.7,
       standard deviation 7.43 codes, codes 8 to 47, no sample clamped,
       worst trimmed TC 32.4 ppm/°C. Four standard deviations reach codes
       1.0 and 60.4, so the range is met at tt. The prediction of the
       sizing, 6.46 codes, is 0.869 of that report, outside 0.9 to 1.1, and
       stands as ``miss:sizing:spread_prediction`` (strict xfail
       ``test_predicted_spread_within_ten_percent_of_the_monte_carlo`` of
       ``tests/test_vref_sizing.py``). The sizing's own samples spread the code 7
       to 13 % less than the sign-off's on both designs, which is not traced
       yet (*Sizing of vref*, Section 2.1).
   * - Listed misses under one key
     - The trim-range miss and the strict xfail of equation (32) on the
       former tt sweeps stood in one row of ``signoff/pending`` under the
       key ``unbuilt:flow:sizing``, and the strict xfail of the PMOS model
       check (commit 1b15f84) had no row.
     - Every strict xfail has a row of its own under a ``miss`` key
       (commit 2d4dacc).
     - ``signoff/pending``: ``miss:sizing:spread_prediction`` (above),
       ``miss:trim:eq32_code`` (the former sweeps of
       ``tests/cases/measure/vref_tt``, 5 codes above the best code against
       a budget of 2), ``miss:trim:eq32_code_present`` (the tt sweeps of
       commit 7bce6b1, code 31 against the best code 27, 4 codes, met and
       removed in Section 10) and
       ``miss:zero_tc:pmos_model_check`` (equation (11) over the swept level
       of the PMOS unit is 1.353 to 1.879 against 15 %, *ACM fit of the
       unit devices*, Section 4). In the closing run the code lies 4 or 5
       codes above the best code at every corner.
   * - Bench time
     - The spec stage took 25 min 32 s on 2 cores with the decks of commit
       e9ba4ea, 1673 s of its runs in the startup bench, before any bench
       of the read path (*Testbenches of vref*, Section 8.4).
     - The startup deck sets ``trtol=0.1``, a larger maximum step for the
       10 µs ramp and the zero-current case and a first step of 100 µs for
       the 10 ms ramp, and the decks drop the operating points that no
       figure reads and save only VREF (commit 347f65b, *Testbenches of
       vref*, Section 8.1).
     - The spec stage took 14 min 01 s on 2 cores on the design of commit
       e9ba4ea, with the figures of the startup bench within 0.08 % and
       the others unchanged (*Testbenches of vref*, Sections 8.3 and 8.4).
       The closing run above took 15 min 16 s for the spec stage and
       2 min 40 s for the faults, on 2 cores beside other jobs.
   * - Gradient tests and kit default
     - The size slack, the read-back tolerance and the agreement bound of
       ``wakref gradient`` had no case just inside and just past each
       limit, and a run or figure missing from the comparison stopped it
       with a bare ``KeyError``. ``doc/vref_layout.py`` and
       ``runs/fit/window_study.py`` carried a default of ``PDK_ROOT`` of
       their own, and the layout picture read an empty ``PDK_ROOT`` as a path
       relative to the working directory.
     - Tests of each limit in both directions, of VREF at room
       temperature, of the revision that a report names and of a missing
       run or figure, which the comparison now names (commit 4d7ac21). Both
       scripts take the default from ``wakref/kit.py`` (commit a176db1).
     - ``tests/test_gradient.py``, and the gradient report of this design
       (``runs/gradient/new.md``, run at commit 4ea4e56), whose two methods
       agree within 4.8 µV.

10. vref closed at every corner
-------------------------------

The work on the corners, the crossings and the trim code of commits ad4cfcb
to fb6e4ee left the design of Section 9 unchanged and changed its benches,
its netlist writer and its runs. The closing run ``signoff run
signoff/wakref.toml --out build/signoff/closing2 -j 6`` was made on the
extracted netlist of commit fb6e4ee. It ended in ``SIGNOFF OPEN`` with only
the rows of ``fuse_read`` open, in 437 s on 6 cores. Lock, DRC, LVS and pex
passed, and both faults were caught. The figures that changed from Section 9
are given in the following table. The other figures are those of Section 9.

================  ========  ========  ========  ========  ========  ========  =========
figure            tt        ss_cold   ff_hot    sf_hot    fs_cold   sf_cold   limit
================  ========  ========  ========  ========  ========  ========  =========
tc, ppm/°C        19.72     19.14     20.37     17.94     22.41     18.95     50
trim code         29        28        29        29        27        30
best code         27        26        27        27        24        28
tc_best, ppm/°C   17.53     17.01     18.10     17.06     19.85     16.97
noise, µVrms      82.7      82.2      85.2      85.9      81.0      84.6      150
================  ========  ========  ========  ========  ========  ========  =========

The own row ``tc_mismatch_ends`` holds 20 mismatch samples at ss_cold and at
ff_hot to 50 ppm/°C. Their trimmed TC is 16.99 to 29.36 ppm/°C at ss_cold
and 17.98 to 31.09 ppm/°C at ff_hot. The stretch row ``tc_mismatch`` gives
16.40 to 30.16 ppm/°C over its 40 samples at tt. The margin of every binding
row is given in *vref voltage reference*, Section 5.

The findings and repairs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 29 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Crossings not run
     - The specification asks for the shortest benches at the crossings of
       its ranges before the corners count as closed.
     - The dc, line, tc and startup benches at six crossings on the
       extraction, from a configuration of their own written by
       ``runs/crossings/make_config.py``.
     - ``runs/crossings/README.md`` (``python3 runs/crossings/report.py
       --cores 3`` at commit 9a19a79, 4 min 37 s on 3 cores). Every binding row is met at every crossing, with
       18.95 to 22.01 ppm/°C, 0.196 to 0.285 %/V, a lowest supply of 0.82
       to 1.06 V, start-up in 1.75 to 4.13 ms and at least 41.1 mV of
       headroom. The extraction holds no resistor, so a crossing of R and
       C repeats the DC figures of its locked corner. The row
       ``unbuilt:run:crossings`` is removed.
   * - Mismatch at tt only
     - The stretch row of mismatch is specified at tt, and the trim has
       least room at the ends of the process.
     - The own row ``tc_mismatch_ends`` (``signoff/wakref.toml``, commit
       5ee3f05).
     - The closing run above.
   * - Mean step in equation (32), attempt 2
     - The code of equation (32) lay 4 or 5 codes above the best code of
       the scan at every corner, against a budget of 2. The staircase of
       the load is not linear in code (steps of 0.71 mV at code 0 and
       0.50 mV at code 63 at tt, ``runs/probes/staircase``), and the mean
       step of codes 0 and 63 put the code about 2 codes high.
     - The benches measure the steps at 27 °C and take the code whose VREF
       lies nearest V̂0, found bit by bit (commit ad4cfcb, *Testbenches of
       vref*, Section 2). V̂0 is still the crossing of the least-squares
       lines of DR-4. This departs from the mean step that *wakref
       architecture*, Section 1, gives for ``tc_ppm``, within the method
       of equation (32), which lets ΔV be measured directly.
     - ``tests/test_measure.py``: the search and its recomputation from the
       deck's file, a tie and a step just past it, both ends of the range,
       an uneven staircase and garbled input. The sweeps of the present
       design give code 29 against a best code of 27 and meet the budget.
       Those of the former design give 21 against 18 and stay listed as
       ``miss:trim:eq32_code``, attempt 2 of 3. The rest of the offset is
       the curvature of VREF, which puts the zero of the least-squares
       slope above the code of the least box TC.
   * - Junctions of the schematic
     - The trimmed TC at tt was 6.90 ppm/°C on the schematic and
       19.72 ppm/°C on the extraction of the same design. The netlist
       writer gave a junction between two gates a perimeter without the
       gate edges, which the kit's models (``permod = 1``) read as no
       sidewall, so the schematic had no sidewall leakage in the load at
       80 °C.
     - The writer gives each junction its whole perimeter, as Magic
       extracts it (commit d64fb1b). The schematic and the extraction now
       give the same 19.721 ppm/°C at tt.
     - ``test_junctions_as_magic_extracts_them`` of ``tests/test_views.py``
       and ``runs/probes/junctions/README.md``.
   * - Load leakage with the real junctions
     - With the junctions of the layout the leakage of the load moves VREF
       by 0.473 mV at ff and 80 °C on the committed design, over the
       0.3 mV of the sizing (67 µV with the former junctions). ``wakref
       size`` at commit d64fb1b stopped on this check after its third
       design (0.461 mV), so the design was not sized again.
     - Not fixed. The junctions carry 0.471 mV of the shift and the off
       switches 0.001 mV, and without their gate edges the junctions give
       0.067 mV (``runs/probes/junctions``, Section 4). The gate edges grow
       with the width as the current does, so a wider unit does not help.
       Fewer series units or a unit with more current per unit of junction
       are left to try.
     - ``miss:sizing:load_leakage``, attempt 1 of 3.
   * - Centring of the trim range
     - Over 200 samples of the tc bench on the extraction (``python3
       runs/mc/mc.py --samples 200 --seed 6121 --cores 3``, commit
       fb6e4ee) the code has a mean of 27.9 and a standard deviation of
       7.21 codes, from code 1 to 43, with none clamped and a worst trimmed
       TC of 27.1 ppm/°C. Four standard deviations reach code -0.94. The
       range was centred on the sizing's schematic, whose zero lay 2 to 3
       codes higher for want of the sidewall leakage. With the mean step of
       equation (32) the bench had put the code 2 codes higher, so the test
       passed at code 1.0.
     - Not fixed. The centring needs the sizing with the junctions of the
       layout, which stops on the leakage check above.
     - ``miss:trim:range_centring`` (strict xfail
       ``test_four_sigmas_of_the_monte_carlo_fit_either_side``), attempt 1
       of 3. The spread prediction of the sizing, 6.46 codes, is 0.896 of
       the 7.21 codes and stays ``miss:sizing:spread_prediction``.
