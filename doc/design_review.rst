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
       ``pfet_01v8_hvt`` stack of L = 20 µm units, an ``nfet_01v8``
       pull-down of L = 1 µm and ``nfet_01v8`` injectors of L = 4 µm, the
       trim inverters use L = 1 µm and the trim switches ``nfet_01v8`` of
       L = 0.5 µm. The dc bench prints ``startup_shift_mv``, the change of
       VREF at code 31 when the injectors are removed, and the own row
       ``startup_residue`` holds it to 0.3 mV at ff_hot, where it is
       0.237 mV (``signoff run signoff/wakref.toml``). Not built:
       ``fuse.idd_na`` at ff_hot, which needs the read path, and the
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
       ff, 80 °C and code 31 (53.90 µV, ``runs/size/README.md``), and the tc
       and dc benches run at ff_hot and sf_hot on the extracted netlist
       (``doc/benches.rst``). The unit test that simulates the generated M_V
       with its drawn geometry is not built.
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
       corner, at most 3.10 ms at ss_cold (``signoff run
       signoff/wakref.toml``). The fault ``startup_removed`` is caught by
       ``spec:startup`` (``signoff run signoff/wakref.toml --only faults``).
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
       ``tc_best_ppm`` beside ``tc_ppm`` of the tc bench at every corner. On
       the extracted netlist the code of equation (32) gives 22.5 to
       34.2 ppm/°C and the best code of the scan 18.0 to 27.2 ppm/°C
       (``signoff run signoff/wakref.toml``, ``doc/benches.rst``,
       Section 4.2). On the reference itself the code lands 5 or 6 codes
       above the best code at every corner, over the 2-code budget, which
       a test on the kept tt sweeps lists as a miss. The quadratic term of
       V_T(T) is
       reported by ``wakref fit`` (1.082 µV/K² for ``nfet_01v8_lvt`` at tt,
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
     - ``tests/test_size.py``. The inputs of Table I of the paper (i_F of 37
       to 59, six bits) give Δi_F = 22/63, N_T = 169 and
       M_V = 106 + 32, 16, 8, 4, 2, 1, the bound of equation (26) is 0.67
       with a positive margin, and a bound set just under the step must
       fail. ``wakref size`` stops on a negative margin of equation (26),
       which is 0.4662 for the sized design (``runs/size/README.md``).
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
       ``trim_code`` with VREF(0) below VREF(63), and the reversed case, which
       must fail, both for the function and for the post script of the tc
       bench. The tc bench runs at every corner, and its post script
       accepted the sweeps of all five, where the trimmed TC is 22.5 to
       34.2 ppm/°C (``signoff run signoff/wakref.toml``).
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
       geometry (4/8.5 µm) and sweeps the gain of a copy of the output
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
     - The core current rises 4.8 to 5.2 times, so ``spec:tc_trimmed`` fails
       at any trim code, and the current row fails as well. The fault
       ``m4_halved`` (M4 of 15 instead of 30 units) is caught by
       ``spec:tc_trimmed`` (``signoff run signoff/wakref.toml --only
       faults``).
   * - Headroom at 1.2 V, ss, -20 °C
     - VREF at zero TC is 0.56 to 0.64 V in probes, and the PMOS gate node
       sits near 0.65 V. With the standard-threshold mirror the lowest
       supply is 1.15 V at ss_cold (``signoff run signoff/wakref.toml``),
       50 mV under the row.
   * - Area
     - The review estimated about 27,000 µm² with dummies, rings and
       wiring, before the MIM capacitor. The drawn block is 47,917 µm²,
       including the four MIM tiles over the NMOS array (``signoff run
       signoff/wakref.toml``), against the limit of 50,000 µm².
   * - Noise
     - The gate capacitance of M_V places a pole near 1 kHz. White noise was
       estimated near 50 µVrms and flicker noise 10 to 20 µVrms, so the
       noise study decides whether the MIM capacitor earns its area. The
       noise bench gives 128.4 to 136.4 µVrms with the four MIM tiles
       (``signoff run signoff/wakref.toml``), well above that estimate.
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
       can lose its word. The fuse and startup testbenches repeat the
       power-up after 1 ms dips to 0, 0.1, 0.2 and 0.3 V.
     - Own row ``fuse_rearm``. Not built yet.
   * - 3, start-up time without the read
     - A read 20 ms after the ramp moves VREF by up to the trim span (about
       32 mV by hand, 80 mV between codes 0 and 63 of the first cut at tt)
       after the startup testbench has already settled
       (``runs/probes/fuse_settle``).
     - VREF with ``fuse_read`` attached stays within 1 mV of its final
       value from 10 ms after the ramp. A case that does not adds six to
       ``word_errors``.
     - Own row ``fuse_settle`` (``fuse.t_settle_ms``, at most 10 ms). Not
       built yet.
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
     - The tc bench at fs_cold, by ``spec:tc_trimmed``, which now gives
       22.5 ppm/°C there (``signoff run signoff/wakref.toml``).
   * - Leakage of the start-up injectors
     - With injectors of L = 1 µm, the dc bench of an earlier sign-off run
       moved VREF by 0.36 mV at ff, 80 °C and 1.8 V when they were removed,
       over the 0.3 mV of the residue row.
     - Injectors of L = 4 µm, which give 0.237 mV.
     - The own row ``startup_residue`` of the dc bench at ff_hot (``signoff
       run signoff/wakref.toml``).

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
       is now 105.3 nA at tt and 30 °C (``doc/acm_fit.rst``).
     - ``tests/test_zero_tc.py`` in CI: model check 1.069 to 1.072 and
       circuit check 0.999 to 1.014 at the five corners, against 15 %. The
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
     - ``tests/test_size.py`` (``test_trim_codes_just_past_the_room`` and
       the tests beside it), and the run of ``doc/sizing.rst``,
       Section 3.1, whose codes lie at 29.8 to 30.9 with a room of 16.4
       codes. The 200-sample Monte Carlo report of the repaired design is
       not built yet.

-------------------------------
5. Repairs of the sized design
-------------------------------

A review of the signed-off design, outside this repository, found four cases
beside DR-12 of *Design review of the architecture*. The figures below come
from the runs of this repository that each row names; a case that no run here
has reproduced is said to be so. Every binding row
still passes at the five corners, so these are weaknesses that the corners
without mismatch do not show. None is repaired on this design yet; the rows
below say what was run and what stands.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Finding
     - Failing case
     - State
   * - DR-12, headroom at 1.2 V
     - The standard-threshold mirror runs at V_SG = 0.99 V at ss and
       -20 °C, so at 1.2 V GP sits at 0.211 V and PCAS at 0.088 V, and
       M5c has 2.6 mV across it (``runs/probes/headroom``, where the margin
       of every device at five conditions is tabled). M1c is short at ff and
       80 °C, where the V_GS of M1 is about 0.2 V.
     - Open. A repair with an lvt mirror whose diode MP2 is plain, a plain
       M1, M2c gated by VREF and a cascoded PCAS sink met a positive margin
       of 21.5 mV or more on its schematic at seven conditions, but its
       sized design failed the sign-off (below). No headroom row is built.
   * - Line row at sf, -20 °C, 1.8 V
     - The review found the line row missed at sf, -20 °C and 1.8 V. No
       corner of ``signoff/wakref.toml`` runs this case, and no run of this
       repository has reproduced it yet.
     - Open.
   * - Trim range against mismatch
     - The allowance of the sizing, 1.382 in i_F (``runs/size/README.md``),
       is 9.5 codes at the reached step of 0.1449 (``doc/sizing.rst``,
       Section 2), that is three standard deviations
       of 3.2 codes, converted by equations (24) and (25). 200 samples at tt
       spread the code of equation (32) with a standard deviation of 7.69
       codes (``runs/mc/README.md``, in the next column).
     - ``wakref size`` now converts the slope's spread by the simulated
       change of slope from code 0 to code 63 and holds four standard
       deviations of the code on each side (``doc/sizing.rst``, Section 1.3;
       ``tests/test_size.py`` tests the conversion by hand and with garbled
       input). The signed-off design is not re-sized. The 200-sample report
       of the signed-off design on its extraction (``python3 runs/mc/mc.py``,
       seed 2412, ``runs/mc/README.md``) gives codes from 7 to 42, mean 23.6,
       standard deviation 7.69 codes, no sample clamped at code 0 or 63, and
       a worst trimmed TC of 36.3 ppm/°C (median 27.9). Four standard
       deviations below the mean would reach code -7, so this range does not
       hold the four sigmas that the repaired sizing asks for.
   * - Start-up current after start-up
     - The VREF-gated pull-up stays on and draws 7.99 nA of 30.99 nA at ff,
       80 °C, 1.8 V and code 31 on the schematic
       (``python3 runs/probes/headroom/pullup.py``).
     - Open. A switched pull-up drew 0.026 to 0.094 nA on the schematic of
       the repair above (``signoff sim signoff/wakref.toml dc --schematic`` on
       the branch ``wip/issue-11`` before its last sizing), but that repair is
       not adopted.

The repair on the branch ``wip/issue-11`` was sized by ``wakref size``
(M4 of 37 series units, 78 fixed units, a branch current of 1.96 nA at tt,
under the 4 nA floor of the sizing) and signed off on its extraction with
``signoff run signoff/wakref.toml``. It failed: tc_trimmed 322 ppm/°C, line
sensitivity 14.6 %/V and no start within 1 s at fs_cold, a lowest supply of
1.79 V at ss_cold, sf_cold and fs_cold, start-up near 10 ms at ss_cold and
sf_hot, and the dc bench's operating point without the start-up circuit fell
back to a transient operating point. Its core current is 0.56 of the ACM
prediction at tt (``python3 runs/hand/first_cut.py`` on that branch), because the diode MP2 runs at a V_SD of V_SG while the
cascoded branches run near 0.15 to 0.3 V, and the sizing's zero-TC level fell
from about 19 to 9.5, which halves the current.
