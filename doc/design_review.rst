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
     - Not yet built: sequence search and its unit tests
       (``brief:part:sequence``).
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
       V_ds - V_dsat there (``doc/cells.md``, section 6).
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
     - Not yet built: transistor-level runs of decoder and switch rows at
       ss_cold and ff_cold (``brief:part:decoder``).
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
       every corner.  Clock tree: not yet built (``brief:part:decoder``).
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
       cells and the clock branches: not yet built (``brief:part:decoder``).
   * - 10
     - The column of the low-order site needs 12 switch cells; at a pitch of
       nine, lines jog and cross.
     - low
     - Room for 12 switch cells in every column, in two rows of 6.
     - Matrix: ``tests/test_matrix.py`` counts the NS lines per column
       (8, and 12 in the column of the low-order site, with room for 13)
       and checks that every line is one vertical met2 segment ending in its
       own pin.  Switch rows: not yet built (``brief:part:decoder``).

2. Cases from the second review of the plan
-------------------------------------------

Both cases were found by reading the plan; no simulation or check has been
run on them, because the checks they call for are not built yet.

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
     - ``brief:part:decoder`` (not built yet)
   * - VSS metal break
     - A missing via between the analog ground tree or the guard ring and
       the VSS pin is invisible to LVS, because grounds that both tap the
       substrate are shorted in extraction.
     - The compiler's own layout check follows VSS on metal, contacts and
       vias only, without the substrate, and fails unless the VSS pin reaches
       every source device, tap and guard ring; it is tested on a copy with
       one via removed.
     - ``brief:invariant:rings``: the guard ring and the mesh are drawn in
       ``dac_matrix``, the check is not built yet
