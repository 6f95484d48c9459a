.. ----------------------------------------------------------------------------
.. design_review.rst  the project's review cases and where each is covered
.. ----------------------------------------------------------------------------

Design review
=============

1. Cases from the second review of the plan
-------------------------------------------

Both cases were found by reading the plan; no simulation or check has been
run on them, because the parts they concern are not built yet.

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
     - ``brief:part:compiler`` and ``brief:invariant:rings`` (not built yet)

The review table of the ten findings of the design review comes with part 2
of the current cell.
