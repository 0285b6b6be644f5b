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
     - T[k] steers the unit at place k of the switching order to IOUT when high. T[0] to T[62] are CMOS inputs of the block's own supply, low at VSS and high at VDD, since each unit's inverter runs on VDD. Logic on a lower supply must drive them through level shifters.
   * - IBN
     - inout
     - 26 unit currents (26 uA) in, one for each stack of the remote bias, the VBN net (the remote bias's M_cs diode node)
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

The block is 172.50 um by 97.70 um (16,853 um²) with the proof block's sizing. The units and dummies form a grid of 11 by 9 cells of 11.44 um by 9.50 um, whose lower left corner is at (21.53, 4.50) um. Alternate rows are mirrored, so neighbouring rows share their VSS or VDD rail and n-well. The bottom row of the grid has its VSS rail on the outer edge and the top row its VDD rail.

Each remote bias half holds half of the N remote copies of the unit's stack, drawn exactly as in the unit (two M_cs fingers under M_cas), in rows with one half of the VBC diode above the top row. Every row has its own p+ tap strip and its own IBN and IBC rails in met2. Two met3 columns at the right end of the half join the rails of all rows, so each net leaves the half on one met2 stub to its spine, on the row rail that stays clearest of the grid's rails. The layout takes the row count that gives the narrowest half no taller than the grid (9 cells), and the fewest rows on a tie, because a half's width adds to the block's width while its height costs nothing. For the proof block (N = 26) that is 13 rows of one stack. Four rows of three or four stacks would be about 30 um wide. The other half is the same cell turned by 180 degrees about the array centre (86.25, 47.25) um, so it sits right of the grid and the pair's centroid is the array centre. A VSS rail of the grid that would cross a half stops at a met1 bar in the gap beside the half, and the bar runs down to the p+ ring.

The CI run of commit 5e71560 passed drc, lvs and pex, with dac6_unary.area_um2 = 16,853 um² (against 36,067 um² for 24 copies with all 12 stacks of a half in one row, at commit 2a1b1ed) and the dac6_unary_remote cell at 27.86 um by 64.60 um.

The dummies are drawn with the unit's devices in the unit's places. One met1 plate over each device row shorts every gate, source and drain to that row's supply spine, so the NMOS devices are tied to VSS and the PMOS to VDD and none conducts. Sign-off's LVS drops shorted dummies, so the schematic holds the 63 units and one dac6_unary_remote only.

A p+ tap ring tied to VSS (0.9 um band, 2.6 um in from the edge) encloses the grid and both halves. An n-well ring tied to VDD (2.0 um band on the outer edge) encloses that. The whole block lies under the thick-oxide marker.

Routing
-------

We route everything on a regular pattern:

- VBN and VBC run along every row in met2 and reach three met3 spines on each side of the grid (VBN outermost, then VBC, then VDD). The halves join the VBN and VBC spines on their own side.
- Every VSS rail runs along its row in met1 out to the p+ ring. Every VDD rail runs in met1 to the VDD spines, which reach the n-well ring at the top and bottom.
- IOUT and IOUTB run up every column in met3 and join two met2 buses above the grid (IOUT 1.1 um above the grid, IOUTB 2.7 um above it). The column above the middle unit column carries each net on to its pin at the top edge.
- Each column carries seven T tracks in met4, one for each row, 0.3 um wide on a 0.64 um pitch, centred between the IOUTB column of the unit to the left and the unit's own IOUT column. The two shortest tracks (rows 0 and 1) take the outer places and the longest (row 6) the middle one. The track of row r drops by a via3 and a via2 onto that unit's T line, with a short met2 stub where the track lies left of the line, and runs down to the bottom edge, where it is labelled T[k] on met4.
- Under the tracks each column has a met3 shield plate on VSS, from the foot of the grid to the VSS strip above the top unit row, 0.4 um clear of the output columns (the spacing of met3 wider than 3 um). It is opened 1.3 um square around each drop and is tied to every VSS strip it crosses by three via2 and via1 stacks. No T track therefore sees a VBN or VBC rail.

Every pin is labelled on its metal in the top cell. T[0] to T[62] sit along the bottom edge on met4, and IOUT, IOUTB, IBN and IBC at the top edge, IBN and IBC over the left spines. VDD is labelled on the n-well ring and VSS on the p+ ring.

Verification
------------

``python3 -m huesteer layout`` draws dac6_unary after dac6_unary_unit and dac6_unary_remote (0.5 s, Magic's device generator included), and ``python3 -m huesteer schematic`` writes its schematic and netlist (0.6 s). The netlist is hierarchical, with 63 dac6_unary_unit instances (XU0 to XU62, T[k] on XUk) and one dac6_unary_remote instance (XBIAS).

We ran ``make all`` and then ``signoff run signoff/dac6_unary.toml --only drc,lvs,pex -v`` at commit c74fcd2:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - PASS, no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - PASS, 384 devices and 69 ports match, port order as configured
   * - pex
     - PASS, 2317 fF of wiring capacitance, no wire resistance (parasitics "c")

The verdict line was SIGNOFF PARTIAL, because ``--only`` leaves the other groups out. Sign-off's area row (dac6_unary.area_um2) is 15,346 um², the same as before the shields, since they fit in the existing track bands. The full ``signoff run signoff/dac6_unary.toml`` was not run for this note. The benches of the linearity, supply, ground, compliance and settling rows, and their figures, are described in the note Verification of dac6_unary.

Coupling to the bias lines
--------------------------

A switching net that crosses VBN or VBC kicks the bias at every code step, and the remote M_cs pair must recharge the line before the output settles. ``python3 -m huesteer coupling NETLIST`` reads an extracted netlist and prints, for IBN and IBC (VBN and VBC at block level), the summed capacitance from every T[k] and every unit's complement net (xuK_tb), and the largest one with its name. ``make signoff-study`` runs it on build/signoff/dac6_unary/netlists/dac6_unary.spice.

The figures below come from the pex netlist of ``signoff run signoff/dac6_unary.toml --only drc,lvs,pex -v`` after ``make all``, read by the coupling command of c74fcd2, at 87a1988 (T tracks on met3, before the shields) and at c74fcd2. The settling times are the settling bench's rise and fall figures from ``signoff sim signoff/dac6_unary.toml settling --corner CORNER`` on the same builds (at f8cb6d9 for ss_cold and ff_hot, whose layout is that of c74fcd2).

.. list-table::
   :header-rows: 1

   * - Figure
     - 87a1988
     - c74fcd2
   * - IBN, from all switching nets
     - 28.99 fF
     - 5.48 fF
   * - IBN, from T[k] / from xuK_tb
     - 27.68 fF / 1.31 fF
     - 4.17 fF / 1.31 fF
   * - IBN, largest
     - 0.804 fF (T[12])
     - 0.075 fF (T[11])
   * - IBC, from all switching nets
     - 32.38 fF
     - 20.03 fF
   * - IBC, from T[k] / from xuK_tb
     - 27.39 fF / 5.00 fF
     - 15.04 fF / 5.00 fF
   * - IBC, largest
     - 0.561 fF (T[12])
     - 0.254 fF (T[11])
   * - settling at tt, rise / fall
     - 282.9 ns / 15.1 ns
     - 128.0 ns / 5.7 ns
   * - settling at ss_cold, rise / fall
     - 241.4 ns / 78.0 ns
     - 103.8 ns / 137.9 ns
   * - settling at ff_hot, rise / fall
     - 389.0 ns / 129.9 ns
     - 149.1 ns / 156.5 ns
   * - block wiring capacitance
     - 1918 fF
     - 2317 fF
   * - dac6_unary.area_um2
     - 15,346 um²
     - 15,346 um²

The worst settling time falls from 389 ns to 157 ns. At ss_cold and ff_hot the falling step now sets it, and it takes longer than before there (78 ns to 138 ns, 130 ns to 157 ns). We have not traced why.

The wiring capacitance grows by 399 fF, mostly from the tracks and the bias rails to the shields, which is VSS capacitance and slows no bias line.

What remains is almost all inside the unit. The extraction of dac6_unary_unit alone in the same run gives 0.215 fF from T and 0.072 fF from the complement to VBC, and 0.043 fF and 0.021 fF to VBN. Over 63 units that is 18.1 fF of the 20.03 fF on IBC and 4.0 fF of the 5.48 fF on IBN. The VBC rail runs in the 0.7 um channel just below the steering pair and the inverter NMOS, whose lower gate contact bars (poly, li and met1 from the kit's generator) face it. A one-off Magic extraction of the unit cell (then unit_cell.gds) with the T line cut between the inverter and the steering switch (not part of the build) put 53 aF of the T coupling on the inverter side and 152 aF on the switch side. Moving that coupling needs the unit cell's rows or the generator's gate contacts changed, which this layout leaves as drawn. The array adds 10 aF to 30 aF per unit on top of the lone cell, and the complements of the bottom unit row see 125 aF to IBC against 72 aF elsewhere. We have not traced either.

The IOUT and IOUTB columns still cross VBN and VBC in met3 over met2 in every unit (8.79 fF and 7.40 fF to IBC, 5.30 fF and 5.27 fF to IBN at c74fcd2). The benches hold both outputs at 1.65 V. With a resistive load they move with the code, more slowly than T, and they are not shielded.

One crossing was checked by hand. A met3 track 0.3 um wide over a met2 rail 0.32 um wide, 0.42 um apart in the kit's stack (met2 top at 2.366 um, met3 bottom at 2.786 um), has a plate term of 7.9 aF in oxide (relative permittivity 3.9). Each crossing edge adds half of the fringe term of the line-over-plane formula of Sakurai and Tamaru (IEEE Transactions on Electron Devices, 1983, "Simple formulas for two- and three-dimensional capacitances"), 36.1 aF for the track's two edges and 28.0 aF for the rail's, 72.1 aF in all. Magic's extraction of the same crossing alone gives 74.2 aF, and the coupling tests hold that ratio within 0.75 to 1.33. In the block, T[0] crossed five VBC rails at 87a1988, and its coupling to IBC fell from 469 aF to 240 aF at c74fcd2, so each crossing carried 46 aF. That is less than the lone crossing because the neighbouring tracks, 0.34 um away, screen the track's side edges. Without their fringe the estimate is 36 aF.

The tests read the built GDS back. Each T[k] label is followed up its met4 track into a unit, and that unit must be the one that sizing.toml's order names for code k. The on-set centroid of every odd code must be the array centre, both from the order alone and from the drawn unit positions. A sizing whose order swaps the units of codes 2 and 4 must be refused with the failing code named before anything is drawn, as must a sizing without an [array] table, with a garbled or short order, or on another grid.

``python3 doc/dac6_unary_layout.py`` drew the picture above from the built GDS.
