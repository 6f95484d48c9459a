.. ----------------------------------------------------------------------------
.. design_review.rst  the project's review cases and where each is covered
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings of the review of revision A
---------------------------------------

The table below holds one row for each finding of "Design Review of the
Architecture, Revision A", with the test or run that covers it in this
project.  A part that does not exist yet is marked "not yet built", with the
part of the work that will carry the check.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A sequence bound of a tenth of the row-by-row INL lies below the
       floor of any order, so no search meets it.
     - high
     - Bound of 1.25 times the largest single-site deviation, for all seven
       gradient terms with one order.
     - ``tests/test_sequence.py``: the floor of every term lies below the
       bound, the committed order (``dacgen/sequence.txt``) meets the bound
       on all seven terms (worst 0.959 times the deviation), an order just
       past the bound on one term fails, the row-by-row order fails (2.3 to
       18.2 times), and one term on a 2 x 2 case by hand.  Read back from
       the layout of ``dac10_core`` by ``make checks``: worst 0.959.
   * - 2
     - Switch body effect ignored: the tail sits near 0.5 V at ss_cold and a
       fixed VCAS of 1.11 V was said to put the cascode in triode.
     - high
     - VCAS set per corner by the balanced-margin rule (``doc/cells.md``,
       section 4.1); switch narrowed to 0.9/0.15 for the switch margin at
       ff, 125 C.
     - Row ``cell_headroom`` of the cell bench (``cell.margin_mv`` at every
       corner) and the crossing study in ``doc/cells.md``.  The fixed-VCAS
       case is ``tests/test_cell_bench.py``
       ``test_fixed_vcas_puts_the_cascode_in_triode_at_ss_cold``, a listed
       miss: on the extracted cell the cascode keeps +20.7 mV of
       V_ds - V_dsat there (``doc/cells.md``, section 6).  Run again with
       the bias in place on 2026-12-23: +20.4 mV, output resistance 250
       Mohm against 873 Mohm with the bias's VCAS (``doc/core.md``,
       section 1.2), still a listed miss.
   * - 3
     - A crossing at 65 % of DVDD leaves both switches off; the tail falls
       and NS kicks VB.
     - medium
     - Target on the tail node: fall at most 50 mV, NS movement at most
       2 mV.  Driver sized on the extracted cell; tail rise and returned
       charge reported.
     - Rows ``cell_tail_dip`` and ``cell_ns_move`` of the cell bench at every
       corner; ``cell.tail_rise_mv`` and ``cell.q_tail_fc`` reported;
       measurement code tested in ``tests/test_cell_bench.py``.
   * - 4
     - D may change 0.1 ns before CLK falls; the decoder has not settled
       and a 128 LSB pulse appears at 511 to 512.
     - medium
     - Setup time before the falling edge and hold time after the rising
       edge, with the decoder's least delay above the clock insertion delay.
     - The row ``hold_margin`` on ``dac_array`` (the decoder's shortest
       delay less the clock insertion delay, at least 0 ns) from the array
       bench at every corner, least 0.102 ns at ff_cold.  Setup (2.18 ns
       at ss_cold, for steps moving all ten bits) and hold (-0.22 ns at
       ff_cold) at the D pins, measured
       by moving the D edge on the array bench's deck
       (``studies/setup_hold.py``), with the latch's own figures from
       ``studies/latch_timing.py`` and the setup compared with its hand
       sum in ``tests/test_setup_hold.py`` (``doc/cells.md``, sections 5.5
       and 16.7).  The longest of the decoder bench's steps (0 to 511) is
       not in that deck; its setup is estimated, not measured.  A step in
       which D7 alone completes R7 (895 to 896) is slower and fails that
       setup at ss_cold.
   * - 5
     - Settling band written as 0.489 mV, which is 1 LSB, not 0.5 LSB.
     - medium
     - Band of 0.244 mV on IOUTP, glitch reference of 0.978 mV
       differential.
     - Not yet built: settling routine and its synthetic single-pole test
       (dynamic bench, ``dac10:spec:settle``).
   * - 6
     - A CLK-to-switch delay of 1.0 ns is not credible at ss_cold.
     - high
     - Digital path from the CLK pin to the switch-gate crossing budgeted at
       1.5 ns, C_int capped at 0.3 pF.
     - Cell level: row ``cell_clk_to_cross`` (``cell.clk_to_cross_ns``) at
       every corner.  Clock tree: ``dac_switchrows`` measured by
       ``python3 -m dacgen.measure.rows`` at tt and ss_cold; the path is
       1.962 ns at ss_cold and misses (``doc/cells.md``, section 15.5).
   * - 7
     - ``make`` reaches the views before any sign-off run, so the datasheet
       has no measured figures.
     - high
     - ``[[rebuilt]]`` covers only views made from the placement and the
       sizes; the datasheet is written after ``signoff run``.
     - Not yet built: views (``brief:part:lef``, ``brief:part:verilog_a``,
       ``brief:part:datasheet``).
   * - 8
     - CI time budget leaves out the planted faults at full cost.
     - high
     - Budget recomputed with faults; every CI stage prints its wall time.
     - Stage times printed by ``.ci/run``; fault costs not yet measured
       (``brief:fault:*``).
   * - 9
     - Equal switches for every cell and unbalanced clock branches spend
       the glitch target at 511 to 512.
     - low
     - Unary and binary switches and drivers scaled to their current; clock
       branches loaded equally.
     - Sizer: ``tests/test_sizing.py``
       ``test_low_order_tails_sit_at_the_msb_tail`` is a listed miss.  With
       W at the 0.42 um bin every unary and binary switch comes out
       0.42/0.18 and sits 22 mV to 94 mV above the MSB tail at tt, because
       the lengths that would lower the tail leave the switch under 50 mV at
       ff, 125 C (``doc/sizing.md``, section 5.2).  Drivers of the low-order
       cells: the pull-up is scaled by the rise load of the cell's switch,
       and M5/M6 sit at the narrowest bin because the MSB fall delay needs a
       narrower one.  ``test_low_order_falls_land_with_the_msb_fall`` is a
       listed miss (7 ps early at tt, up to 13 ps at the ss corners,
       ``doc/sizing.md``, section 6.9).  Every switch cell has the MSB latch.
       Clock branches: ``tests/test_switchrows.py`` reads from the placement
       that every column's branch has one inverter, 12 latch loads (clock-load
       cells in the empty places) and the same wire.
   * - 10
     - The column of the low-order site needs 12 switch cells; at a pitch of
       nine, lines jog and cross.
     - low
     - Room for 12 switch cells in every column, in two rows of 6.
     - Matrix: ``tests/test_matrix.py`` counts the NS lines per column
       (8, and 12 in the column of the low-order site, with room for 13)
       and checks that every line is one vertical met2 segment ending in its
       own pin.  Switch rows: six rows of two places per column;
       ``tests/test_switchrows.py`` counts 12 places per column, checks that
       every cell lies in its site's column and that every NS line is
       straight, and that no two vertical lines of different nets touch.

2. Cases from the second review of the plan
-------------------------------------------

Both cases were found by reading the plan.  The VSS case now has its
check; the low-bit case waits for the decoder.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Rule for the part that will carry it
     - Open under
   * - Low-bit decoding
     - D[0] and D[1] swapped between the 1 LSB and 2 LSB cells passes LVS
       (netlist and GDS share the placement) and every row, since the
       transistor-level codes all end in 0000 or 1111 and the INL loop
       applies its own decode.
     - The decoder's bench runs .op at tt without mismatch at 64 codes that
       cover every value of D[9:4], D[3:2] and D[1:0], and fails unless each
       cell's switch state and the total current match the code.
     - ``brief:review:decode_all_codes`` (not built yet)
   * - VSS metal break
     - A missing via between the analog ground tree or the guard ring and
       the VSS pin is invisible to LVS, because grounds that both tap the
       substrate are shorted in extraction.
     - The compiler's own layout check follows VSS on metal, contacts and
       vias only, without the substrate, and fails unless the VSS pin reaches
       every source device, tap and guard ring; it is tested on a copy with
       one via removed.
     - Built: ``dacgen/checks/vss.py``, run by ``make checks`` on
       ``dac_matrix`` and tested in ``tests/test_checks.py`` (two taps on
       metal pass; without a contact, or joined only through the substrate,
       they fail).  The fault ``ring_off_ground`` (mesh straps off the ring)
       is caught by it under ``signoff run``, and on that copy LVS failed
       too.

3. Findings of the review of the changes after the matrix
---------------------------------------------------------

The table below holds findings 11 to 15 of "Design Review of the
Architecture, Revision A", part "Review of the changes after the matrix",
with the fix made in this project and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 11
     - A stacked unit was said to match 1.08 times worse than one device of
       the same W L, because its source-side device runs in triode.  The
       kit's own Monte Carlo did not show it.
     - high as reported, did not reproduce
     - The prediction uses the stack's total W L.  K' and V_th are measured
       on the stack (two 4.92/10.58 um devices), and the extraction carries
       the stack as one of its pair geometries.
     - ``studies/unit_sigma_1000.sh`` (1,000 units and 1,000 MSB cells,
       seeds 6007 to 6026): unit 0.563 % +- 0.013 % against 0.557 %
       required, MSB cell 0.140 % +- 0.003 %, both met with two standard
       errors (sizing datasheet, section 7).  In CI: the 200-sample
       invariant of ``tests/test_sigma_invariant.py`` and
       ``test_stacked_unit_matches_single_devices_of_its_area`` in
       ``tests/test_mismatch.py`` (stack 7.83 mV um against A_VT
       8.03 mV um).
   * - 12
     - The current cell takes 1.22 ns of the 1.5 ns path from the CLK pin
       at ss_cold, so a clock tree into 68 latches spends the settling
       budget before the rows are drawn.
     - high
     - The switch rows report the clock path and C_out as soon as they are
       drawn, and the rows' bench holds the path and a settling estimate.
     - The rows ``rows_clk_path`` (at most 1.5 ns) and
       ``rows_settle_estimate`` (at most 7 ns), first on ``dac_switchrows``
       from the command bench ``rows`` and now on ``dac_array`` from the
       command bench ``array``, in which the decoder drives the D lines.
       After four recorded steps on the rows (latch inverters, column and
       root inverters) and the decoder's output inverter widened to
       ``dac_inv_8``, the path is 1.449 ns at ss_cold and met everywhere.
       The settling estimate is 7.273 ns at ss_cold and 7.092 ns at ss_hot
       and stands on the pending list, because the output pole of 529 fF,
       most of it row buses, takes 5.82 ns (``doc/cells.md``, sections
       15.5 and 16.6).
   * - 13
     - Every headroom rule counted the stack's triode device: the bench took
       every VB device as a unit on one drain node, and the VCAS rule
       probed one device.
     - medium
     - The margin of a unit is its drain-side device's V_ds - V_dsat,
       defined once in ``dacgen/headroom.py`` with the VCAS rule.  The
       sizer's headroom decks and the cell bench take both from there, and
       the bench finds each stack by its nets, inner nodes included.
     - ``tests/test_headroom.py`` (drain-side device in both orders and
       with swapped terminals, missing drain-side device fails),
       ``test_headroom_deck_takes_each_stack_by_its_drain_side_device`` in
       ``tests/test_sizing.py``, the stacked cases of
       ``tests/test_cell_bench.py``, and the rows of the cell bench at
       every corner.
   * - 14
     - Stacked units double the source devices, so every deck and every
       CI stage grows.
     - medium
     - The cost is measured and recorded.  ``dac_matrix`` went from 1,188
       to 2,376 devices, and CI on two cores from 276 s to 334 s.  The
       sigma(I)/I invariant, three times slower in one deck, runs in four
       decks two at a time and is back at 20 s.  No other reduction was
       needed.
     - ``doc/cells.md`` section 11.3 (device count of ``dac_matrix`` before
       and after) and ``doc/sizing.md`` section 9 (every CI stage and the
       sigma(I)/I run, before and after).
   * - 15
     - A stacked dummy has an inner net that is not VSS, so the dummy
       writer, two tests, the reasons of two ``tool:`` rows and a VSS check
       asking for every source would fail a clean matrix.
     - low
     - A dummy's inner diffusion is drawn exactly as a unit's, uncontacted,
       and left floating between two off devices.  The dummy writer checks
       the outer terminals only, and the two tests now name the inner net.
       Magic now extracts wiring on the inner nets, so ``pex`` passes on
       both dummies and the two ``tool:`` rows were dropped rather than
       narrowed.
     - ``tests/test_lowsite.py`` (dummy netlists: outer terminals on VSS,
       each inner net on exactly the two devices of one stack) and LVS of
       both dummies.  The VSS check asks for one end of every stack on VSS
       and not for the bare inner diffusion; ``tests/test_checks.py`` passes
       a stacked device with its outer source on VSS and fails it without
       the source contact.

4. Findings of the review of the decoder, bias-and-core and static-bench plans
-------------------------------------------------------------------------------

The table below holds findings 16 to 20 of "Design Review of the
Architecture, Revision A", part "Review of the decoder, bias-and-core and
static-bench plans".  Finding 17 is covered by the array bench.  The others belong to parts that are not built yet and are marked
with the part that will carry the check.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 16
     - A PMOS copy of IREF and 16 units on VB both set the VCAS replica's
       current, so VCAS swings from 0.68 V to 1.17 V for a copy error of
       0 to 5 %.
     - high
     - VCAS is the midpoint of two equal pfet_01v8_lvt diodes from DVDD to
       an offset diode fed by a 2 LSB copy; the divider holds no current
       source, so no two currents balance on VCAS (``doc/core.md``,
       section 1).
     - Rows ``bias_vcas_error`` and ``bias_margin`` of the bias bench at
       every corner, with the copy at -2 %, 0 and +2 % and 40 mismatch
       draws at tt: VCAS within 21.6 mV of the rule.  Crossings by hand
       (``doc/core.md``, section 1.1), with a listed miss of the binary1
       switch margin (23.9 mV) at ff, 125 C, 1.4 V.
   * - 17
     - A transient per timing row and corner would push CI on two cores
       past its time.
     - high
     - The clock path, the settling estimate and the hold margin come
       from one transient per corner on one deck of the extracted
       ``dac_array``, with one pair of transitions.  Every site of the
       matrix is a 16 LSB sink (4, 2 or 1 LSB for the low-order sites) on
       its NS net, whose extracted wiring stays in the deck, so the
       matrix's 2,375 devices stay out of it, and the parallel fingers of
       a device are joined into one instance with ``m``.  The bench costs
       five runs of about 1 minute each at one core and 1.85 GB each.
     - The command bench ``array`` in ``signoff/dac10.toml``
       (``dacgen/measure/array.py``, ``benches/array.sp``);
       ``tests/test_array_bench.py`` (matrix devices and NS nets found,
       a sink per site, wiring moved and scaled, the least margin picked
       in both orders); ``tests/test_spice_merge.py`` (fingers joined with
       their totals kept).  CI stage times in ``doc/sizing.md`` section 9.
   * - 18
     - A decode check that exits with an error turns a planted fault's run
       into a crash, which is not a catch.
     - medium
     - The decoder's own check prints ``errors`` as a figure under the row
       ``decoder_errors`` and exits non-zero only when ngspice fails or its
       output cannot be read.  The core's static bench will do the same
       with ``decode_errors``.
     - ``tests/test_decoder_bench.py`` (a wrong output counts 1 and never
       fails the run); the static bench is not yet built.
   * - 19
     - No gated figure sees the cells' output impedance.
     - medium
     - Not yet built.  ``model_error_lsb`` will be an own row at every
       corner and sample, at most 0.2 LSB.
     - Not yet built: the static bench on ``dac10_core``.
   * - 20
     - A half-width site drawn in the placement step breaks the matrix's
       wiring, so the fault's stated cause would be false.
     - medium
     - Not yet built.  The fault ``msb_half_width`` will narrow only the
       diffusion of the 16 units and keep pitch, taps and buses.
     - Not yet built: the fault with the static bench.
