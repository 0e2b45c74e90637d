Floorplan
=========

Posvid's leaf blocks are drawn and extracted, but the level above them, posvid_dac, stays a
netlist. This floorplan places the drawn blocks and the routed logic, sets the length of every
route between them, and gives the macro's area. tools/make_dac.py writes one capacitor for each of
those routes into spice/posvid_dac.spice, at 0.2 fF per um (met2 with its neighbours).

Arrangement
-----------

The macro has two bands, with a 6 um channel between them for the output, hold and bias buses.

.. code-block:: text

   +--------------------------------------------------------------+
   | switch field      |ch| posvid_array                          |
   | 5 columns of 13   |8 | cascode strip | 16x16 units and ring  |  142.8 um
   | cells, CS facing  |um| (CS pins)     | VBP spine on the right|
   | the strip, 60 um  |  |               |                       |
   +--------------------------------------------------------------+
   |                      channel, 6 um                           |
   +--------------------------------------------------------------+
   | posvid_logic (routed)     | load |      posvid_bias          |  122 um
   | about 104 x 104 um        |      |      85.1 x 122.0 um      |
   +--------------------------------------------------------------+
                               210.2 um

The switch cells stand in five columns beside the cascode strip's pin edge. Each column holds 13
cells at a pitch of 10.15 um, which is five of the strip's 2.03 um track slots, and is 12 um wide:
10 um of cell and 2 um for the CS lines that pass it. Strip slot s (CS0 to CS62, then CL1 and CL0)
feeds the cell in column s mod 5 and row s div 5. The cell's CS pin faces the strip and its D pin
faces away from it, and the IOUT, IOUTB, VHOLD, VDDA and VSS straps run along each column and join
below it.

The bias sits under the array, so VBC drops from the strip's VBC strap and VBP from the bottom of
the array's VBP spine. The load sits at the end of the IOUT bus, beside the logic, which also
drives its READY input.

Routes
------

.. list-table::
   :header-rows: 1

   * - Route
     - Length (um)
     - Estimate (fF)
   * - CS and CL lines, strip pin to switch cell: 8 um of channel, 12 um for each column crossed,
       and the offset between pin and cell row
     - 11 to 61
     - 2.2 to 12.2
   * - Drive lines, logic to each cell's D pin: the channel, the cell's row, one column
     - 23 to 145
     - 4.6 to 29.0
   * - IOUT and IOUTB, along the five columns, across them and to the load
     - 780
     - 156
   * - VHOLD, along the five columns and across to the bias
     - 865
     - 173
   * - VBP and VBC, bias to array
     - 100
     - 20
   * - READY, logic to the load's shunt
     - 30
     - 6

The switch pair shares the driver's n-well on VDDA, so a CS node has no well of its own and carries
only its route and the junctions that the cell's extraction gives. Posvid10's binary cells keep their
pair in a well on CS, and each of their CL lines carries 7.4 fF more for that well's 12.8 um of edge
at the kit's 0.58 fF/um, which no extraction gives.

Area
----

The block areas are the ``CELL.area_um2`` figures that signoff gives for the drawn blocks in the
drawn core's own configuration, and the flow's die area for the logic.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um²)
     - Budget
   * - posvid_array, with cascode strip and dummy ring
     - 129.2 x 142.8
     - 18450
     - about 100 x 130 for the unit grid alone (the grid is 100 x 130)
   * - posvid_bias
     - 85.1 x 122.0
     - 10381
     - about 90 x 90 (8100); 28 % over, since the cascoded mirror (R40) added two rows of cascodes
   * - posvid_switch, 65 cells
     - 8.4 x 10.0 each
     - 65 x 84 = 5460
     - at most 10 x 12 each
   * - posvid_load
     - 13.1 x 14.9
     - 196
     - at most 20 x 25
   * - posvid_logic, routed die
     - about 104 x 104
     - 10804
     -
   * - Sum of the blocks
     -
     - 45291
     -
   * - Macro, the bounding box above
     - 210.2 x 270.8
     - 56922 (0.057 mm²)
     -

The channels and the spare corners take the other 11631 um², 20 % of the macro. The floorplan is not
drawn, so these routes and the bounding box are estimates. Every block in it is drawn, extracted
and signed off.
