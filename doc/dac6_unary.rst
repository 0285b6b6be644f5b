dac6_unary array
================

dac6_unary holds 63 unit cells in a grid of 9 columns by 7 rows, one ring of dummy units around them, the remote bias split into two halves, and two guard rings. Code k turns on the units of codes 1 to k, so T[k] drives the unit at place k of the switching order. The order is read from the [array] table of sizing.toml and is never worked out again in the layout. Row 0 is the bottom row of units and column 0 the leftmost.

.. list-table:: dac6_unary ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - T[0] to T[62]
     - in
     - T[k] steers the unit at place k of the switching order to IOUT when high
   * - IBN
     - inout
     - 2 unit currents in, the VBN net (the remote bias's M_cs diode node)
   * - IBC
     - inout
     - 2 unit currents in, the VBC net (the remote bias's cascode diode node)
   * - IOUT, IOUTB
     - out
     - summed outputs, 0.8 V to 2.5 V
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, DAC ground

Floorplan
---------

.. image:: dac6_unary_layout.png

The block is 168.90 um by 90.86 um (15,346 um²) with the proof block's sizing. The units and dummies form a grid of 11 by 9 cells of 11.44 um by 8.74 um, whose lower left corner is at (21.53, 4.50) um. Alternate rows are mirrored, so neighbouring rows share their VSS or VDD rail and n-well. The bottom row of the grid has its VSS rail on the outer edge and the top row its VDD rail.

Each remote bias half is one M_cs under one M_cas with one half of the VBC diode above them, 12.13 um by 6.00 um. One half is placed left of the grid at (4.50, 40.83) um. The other is the same cell turned by 180 degrees about the array centre (84.45, 43.83) um, so it sits right of the grid and the pair's centroid is the array centre. Both halves are at the height of the middle row of units.

The dummies are drawn with the unit's devices in the unit's places. One met1 plate over each device row shorts every gate, source and drain to that row's supply spine, so the NMOS devices are tied to VSS and the PMOS to VDD and none conducts. Sign-off's LVS drops shorted dummies, so the schematic holds the 63 units and one remote_bias only.

A p+ tap ring tied to VSS (0.9 um band, 2.6 um in from the edge) encloses the grid and both halves. An n-well ring tied to VDD (2.0 um band on the outer edge) encloses that. The whole block lies under the thick-oxide marker.

Routing
-------

We route everything on a regular pattern:

- VBN and VBC run along every row in met2 and reach three met3 spines on each side of the grid (VBN outermost, then VBC, then VDD). The halves join the VBN and VBC spines on their own side.
- Every VSS rail runs along its row in met1 out to the p+ ring. Every VDD rail runs in met1 to the VDD spines, which reach the n-well ring at the top and bottom.
- IOUT and IOUTB run up every column in met3 and join two met2 buses above the grid (IOUT 1.1 um above the grid, IOUTB 2.7 um above it). The column above the middle unit column carries each net on to its pin at the top edge.
- Each column carries seven T tracks in met3, one for each row, 0.3 um wide on a 0.64 um pitch left of the IOUT column. The track of row r lands on that unit's T line with one via and runs down to the bottom edge, where it is labelled T[k].

Every pin is labelled on its metal in the top cell. T[0] to T[62] sit along the bottom edge, and IOUT, IOUTB, IBN and IBC at the top edge, IBN and IBC over the left spines. VDD is labelled on the n-well ring and VSS on the p+ ring.

Verification
------------

``python3 -m huesteer layout`` draws dac6_unary after unit_cell and remote_bias (0.5 s, Magic's device generator included), and ``python3 -m huesteer schematic`` writes its schematic and netlist (0.6 s). The netlist is hierarchical, with 63 unit_cell instances (XU0 to XU62, T[k] on XUk) and one remote_bias instance (XBIAS).

We ran ``signoff run`` with ``--only drc,lvs,pex`` on a configuration that lists dac6_unary alone and reads the same build. It took 6.3 s in all:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - 384 devices and 69 ports match, port order as configured
   * - pex
     - 1918 fF of wiring capacitance, no wire resistance (parasitics "c")

Sign-off measures the area row from this layout (dac6_unary.area_um2). The full ``signoff run signoff/dac6_unary.toml`` was not run for this note. The benches of the linearity, supply, ground, compliance and settling rows, and their figures, are described in the note Verification of dac6_unary.

The tests read the built GDS back. Each T[k] label is followed up its track into a unit, and that unit must be the one that sizing.toml's order names for code k. The on-set centroid of every odd code must be the array centre, both from the order alone and from the drawn unit positions. A sizing whose order swaps the units of codes 2 and 4 must be refused with the failing code named before anything is drawn, as must a sizing without an [array] table, with a garbled or short order, or on another grid.

``python3 doc/dac6_unary_layout.py`` drew the picture above from the built GDS.
