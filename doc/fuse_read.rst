.. ----------------------------------------------------------------
.. fuse_read.rst
.. Requirements of the eFuse trim read path
.. ----------------------------------------------------------------

=============================
``fuse_read`` trim read path
=============================

1. Design
=========

``fuse_read`` supplies the six-bit trim word of ``vref`` from six poly fuse
links. Each link is placed outside the cell, between its FUSE pin and VSS. An
intact link has the kit value of ``sky130_fd_pr__res_generic_po``, and a blown
link has 10 kΩ or more.

A read passes a short sense current through every link and through a reference
resistor. One sense latch per bit compares the two voltages, and one hold latch
per bit takes the result once its sense latch has resolved and drives TRIM0 to
TRIM5. Because the hold latch never follows the sense latch during a read, TRIM
stays still when a read returns the same word. A read follows every power-up,
started by a power-on pulse, and every request on SENSE. Between reads only the
latches draw current.

The sense current, the order of the bits (all together or one after another)
and the read pulse length are design values in ``designs/fuse_spec.toml``, and
``wakref size-fuse`` turns them into ``designs/fuse_read.toml``. Programming
the fuses is outside this block. This document holds the requirements that the
schematic, the sizing and the testbenches of the block must meet.

1.1 Ports
---------

The block has the ports given in the following table.

================  =========  =================================================
port              direction  function
================  =========  =================================================
VDD, VSS          supply     shared with ``vref``
FUSE0 to FUSE5    analog     one fuse link each, returned to VSS
SENSE             input      read request, active high
TRIM0 to TRIM5    output     latched trim word, TRIM5 is the MSB, CMOS at VDD
================  =========  =================================================

1.2 Rows
--------

The block is judged by the rows in the following table at every corner, on the
extracted netlist, with ``vref`` attached.

=========================  ======================  ===================
row                        figure                  limit
=========================  ======================  ===================
``fuse_word``              ``fuse.word_errors``    0
``fuse_supply_current``    ``fuse.idd_na``         at most 120 nA
``fuse_kick``              ``kick.kick_uv``        at most 150 µV peak
``fuse_settle``            ``fuse.t_settle_ms``    at most 10 ms
=========================  ======================  ===================

2. Rules
========

2.1 Design
----------

The design must meet the following rules.

1. The read margin is at least six sigma of the simulated offset of the sense
   latch at every corner. The margin is the smaller of
   (R_blown - R_ref) I_sense, with R_blown at 10 kΩ, and
   (R_ref - R_intact) I_sense. The sigma comes from at least 200 fixed-seed
   mismatch samples of the whole latch on the corner's ``_mm`` section.
   ``wakref size-fuse`` fails when the rule is not met.
2. The power-on detector re-arms at every supply at which the hold latch can
   lose its word, and a re-armed pulse starts a complete read. A detector that
   only charges a capacitor from VDD does not re-arm after a shallow dip.
3. The read that follows power-up is complete early enough that VREF stays
   within 1 mV of its final value from 10 ms after VDD reaches the corner's
   value. A full-range word change at tt moves VREF by 38.7 mV at 27 °C and
   by 46.9 mV at 80 °C (codes 0 and 63 of the tt scan of the extracted cell
   of commit 5f6d178, kept in ``tests/cases/measure/vref_tt_present``).
   Such a change does not settle within 1 mV in 0.5 ms, and no project run
   gives its settling time, so the read must leave several time constants
   of VREF before 10 ms.
4. The peak read current times the whole common VSS resistance stays under
   75 µV. The common resistance is the shared VSS resistance of the testbench
   network plus its 2 Ω to the bench ground, so 3 Ω while the shared part is
   1 Ω, which allows a peak read current of 25 µA.
5. Latched, the block draws at most 30 nA at ff, 80 °C and 1.8 V. Every device
   that is off between reads uses ``nfet_01v8`` or ``pfet_01v8`` with L of
   0.5 µm or more, an ``_hvt`` device or a stack.
6. The power-on pulse forms on a 10 µs and on a 10 ms supply ramp.

Note that rules 1 and 4 meet at the input pair. A 1/0.5 µm nfet pair has a
sigma of 9.6 mV, so six sigma is 58 mV, which at 4.8 kΩ of resistance
difference asks for 12 µA per leg. One bit at a time then fits under 25 µA and
six at once do not, unless the pair is larger or the resistance difference is
wider.

2.2 Testbenches
---------------

The fuse and kick testbenches feed both cells through the supply network of
the wakref architecture, Section 5.1, with the fuse links returned to the
shared VSS node. They must meet the following rules.

1. The fuse testbench reads the six patterns of the table below, with blown
   links at 10 kΩ and at 10 MΩ, on the 10 µs and the 10 ms ramp.
2. At every corner ``word_errors`` also counts over 20 mismatch samples with a
   fixed seed on the corner's ``_mm`` section, with the six patterns and both
   blown values on the 10 µs ramp.
3. The fuse testbench repeats the power-up after VDD has dipped for 1 ms to
   0 V, 0.1 V, 0.2 V and 0.3 V, and counts the word read after each second
   ramp. The startup testbench of ``vref`` does not repeat the power-up after
   a dip.
4. ``t_settle_ms`` of the fuse testbench is the time from VDD reaching the
   corner's value until VREF, with ``fuse_read`` attached and the word read
   from the fuses, stays within 1 mV of its final value. It is the worst case
   over the ramps and dips of that testbench. Every case in which VREF is not
   within 1 mV from 10 ms on adds six to ``word_errors``.
5. ``kick_uv`` is the worst of the words 000000, 111111 and 101010, each held
   unchanged while a read is requested on SENSE after VREF has settled.

The patterns of the fuse testbench are listed in the following table, TRIM5
first. With all six, every bit position has its own column of values, so a
swapped or shared fuse on any bit changes the word read back.

========  ==============================================
pattern   purpose
========  ==============================================
000000    every link in one state
111111    every link in the other state
101010    odd bits against even bits
010101    complement of 101010
001100    separates TRIM3 and TRIM2 from their neighbours
110000    separates TRIM5 and TRIM4 from the rest
========  ==============================================

3. Probes
=========

The rules rest on the probes in the following table. Each folder holds its
deck or script and the command that produced its numbers.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - probe
     - rules
     - result
   * - ``runs/probes/fuse_offset``
     - 2.1.1
     - Pair sigma of 9.62 mV (nfet) and 10.99 mV (pfet) for 1/0.5 µm at tt.
       A margin of 4.80 mV misreads 31 % of bits and 89 % of words.
   * - ``runs/probes/por_rearm``
     - 2.1.2, 2.2.3
     - After a 0.2 V dip at ff and 80 °C the capacitor keeps 0.46 V, no pulse
       forms and the latch has lost its word. After a 0 V dip the pulse
       shrinks to 2.6 µs from 8.8 µs.
   * - ``runs/probes/fuse_settle``
     - 2.1.3, 2.2.4
     - The trim span of VREF is 38.7 mV at 27 °C and 46.9 mV at 80 °C, read
       from the kept tt scan of the present design, with steps of 0.71 mV at
       code 0 to 0.50 mV at code 63 at 27 °C (``runs/probes/staircase``).
       The 32 and 37 mV of the probe were a hand estimate made before the
       netlist existed.
   * - ``runs/probes/fuse_patterns``
     - 2.2.1
     - The four patterns 000000, 111111, 101010 and 010101 miss 35 of 719
       permutations and 693 of 45,936 shared-fuse wirings. The six patterns
       miss none.
   * - ``runs/probes/kick_return``
     - 2.1.4, 2.2.5
     - A 72 µA read gives a 216 µV kick and a 36 µA read gives 108 µV, the
       read current times 3 Ω.
