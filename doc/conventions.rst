===========================
VASHI schematic conventions
===========================

1. Junction areas
=================

Every MOS device is written with one finger of width W and carries its drain and source junctions explicitly,
because the kit's models default them to zero. The rule is the same for every device.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (W in um)
   * - ad, as
     - 0.29 * W um2
   * - pd, ps
     - 2 * (W + 0.29) um

Wide devices are repeated instances, or the kit device's own ``m`` where matching is not at stake.

2. Estimated wire loads
=======================

Until a block is drawn and extracted, its wiring is represented by plain capacitors to vss named ``cw_<net>``.
The estimate below is applied to every net.

.. list-table::
   :header-rows: 1

   * - Net
     - Load
   * - internal net of a block
     - 2 fF, placed in the block's own file
   * - net between blocks
     - 20 fF, placed in ``vashi_ldo.spice``
   * - vg
     - 500 fF, for the half of its route that lies outside the vout plates
   * - vout inside the macro
     - 2 pF

A drawn block loses its estimated loads and is simulated from its extracted netlist instead.
