Layout check
============

``huesteer check-layout`` judges the common centroid, the dummy ring, the shields of the bias lines and the two guard rings of a block from its GDS alone. It reads the layout as a flat set of shapes and never uses a cell name, an instance or a generator's label inside a cell, so a unit counts where its wiring says it is.

.. code-block:: none

   python3 -m huesteer check-layout build/gds/dac6_unary.gds [--sizing build/dac6_unary/sizing.toml]
   python3 -m huesteer check-layout build/gds/dac6_binary.gds --sizing build/dac6_binary/sizing.toml

The sizing file gives the grouping of [array]: the grid, the input pins and the weight of each input (one unit for T[k] of a unary block, 2^k units for B[k]). Its group places are not used, because the groups are found from the wiring. ``make check-layout`` runs the same command, and ``make test`` runs it after ``all`` and before the sign-off run. The command exits with 1 when any part fails or when the check can't run.

Extraction
----------

The GDS numbers come from the kit's KLayout layer table (sky130A.lyp under $PDK_ROOT/sky130A/libs.tech/klayout/tech). We flatten the top cell and extract it with klayout.db's LayoutToNetlist:

- NMOS and PMOS are found where poly crosses diff, PMOS inside the n-well.
- Diff, p+ and n+ tap, poly, li, met1, met2, met3 and met4 are joined through licon, mcon, via, via2 and via3, and the n-well through its n+ taps.
- Port nets are probed at the labels of the top cell only: the inputs (T[k] or B[k]) on met4, IOUT, IOUTB, IBN and IBC on met3, VDD and VSS on met1.

Units
-----

Each group of units is found from its input label (T[k] or B[k]). The label's net must gate exactly as many NMOS with a source or drain on IOUT as the input's weight, and each of them is the steering switch of one unit. From a switch we follow the tail to the cascode and from the cascode to the current source gated by IBN. The complementary switch on the same tail gives the inverter output, and the inverter is the pair of devices that drive it and are gated by the input. These six devices are the unit.

A unit's centre is the midpoint between the centres of its own two body-tie stripes: the p+ tap stripe nearest to the current source among those whose x span covers it, and the n+ tap stripe found the same way from the inverter PMOS. Both stripes span the unit's pitch less a fixed inset at each end, and they lie at the two rails that the unit shares with the rows above and below, so the midpoint is the centre of the unit's pitch cell whether or not the row is mirrored. The array centre is the centroid of all unit centres.

The units fail when an input label is missing, repeated or not an input of the grouping, lies off met4, gates a number of steering switches other than its weight, or reaches a switch that another label has already reached. A group of more than one unit that is off its weight keeps the units it reaches, so the other parts still judge them.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Part
     - Passes when
     - Prints on a failure
   * - centroid, unary block
     - for every odd code, the centroid of the units of T[0] to T[code-1] lies within 5 nm (one grid snap) of the array centre
     - each failing code, its offset in nm and its x and y parts
   * - centroid, grouped block
     - every group holds its weight in units, and the centroid of every group (for B[0] its one unit) lies within 5 nm of the array centre
     - each failing group, its size, its offset in nm and its x and y parts, or the group sizes found when they are off
   * - remote bias
     - the devices gated by IBN outside the units (the M_cs fingers) and the devices gated by IBC outside the units (cascode and diode copies) each have their centroid within 5 nm of the array centre, with at least two of each
     - the group, its offset and its x and y parts
   * - dummies
     - each of the eight neighbour places of every unit, one pitch away, holds a unit or a dummy. A dummy is a group of devices in that place with the same kinds and sizes as the unit's seven, every NMOS terminal on VSS and every PMOS terminal on VDD
     - each empty place with the units beside it, or the place whose devices are no tied-off copy
   * - shield
     - no shape of a unit's input net or of its complement (the inverter output that gates the switch into IOUTB) overlaps a shape of IBN or IBC on another layer, from poly to met4, unless VSS metal on a layer between them covers the whole overlap
     - each net, the two layers and the bias net, the number of bare places and the first of them
   * - p+ tap ring
     - one polygon of p+ tap has a hole that holds every transistor of the block, and the polygon is on the net of the VSS label
     - the gap (found by closing the open ring by up to 5 um), the devices left outside, or the net it is on
   * - n-well ring
     - the same for the n-well, on the net of the VDD label
     - as for the p+ tap ring

The pitch is found from the unit centres, which must form as many columns and rows as the sizing's grid, each grouped within 1 um.

Grouped blocks
--------------

Every group is a set of point-symmetric pairs about the array centre, and B[0] is the centre unit, so every group and every code is centred for a linear gradient. The pairs start as runs of the unary order, which alternates inner and outer pairs, and are then swapped between groups while a swap lowers the worst code's error for a quadratic gradient. For a gradient of one unit per pitch^2, ``grouping.quadratic_error`` gives 12.0 units for the binary grouping, against 33.3 for runs of the unary order and 30.0 for the unary order itself. These figures were printed at commit 0881d33 by this script, run with ``PYTHONPATH=. build/venv/bin/python``:

.. code-block:: python

   from huesteer import grouping as g

   binary = g.build("binary", 6)
   pairs, _ = g.used_pairs(binary.rows, binary.columns, binary.units)
   order = g.unary_order(binary.rows, binary.columns, pairs)
   runs = g.Grouping("binary", 6, 0, binary.rows, binary.columns, binary.inputs,
                     g.runs(order, [1, 2, 4, 8, 16, 32], 0), ())
   print("%.1f %.1f %.1f" % (g.quadratic_error(binary), g.quadratic_error(runs),
                             g.quadratic_error(g.build("unary", 6))))

Each unit keeps its own met4 track in its column's shield, as in the unary block. The tracks of an input with more than one unit end on a met3 bus of that input below the grid, where no VBN or VBC runs, and the track of the group's first unit goes on to the input's pin at the bottom edge. The buses are 0.4 um wide on a 0.8 um pitch, and the grid moves up by one pitch for each bus. Spare places of the grid, which come in point-symmetric pairs, are drawn as dummies.

Results on the proof block
--------------------------

In the CI run of commit 5e71560, ``make check-layout`` passed in 0.7 s:

.. list-table::
   :header-rows: 1

   * - Part
     - Result
   * - units
     - 63 units from their T wiring, 773 transistors
   * - centroid
     - largest odd-code offset 0.00 nm, array centre (86.250, 47.250) um
   * - remote bias
     - 52 M_cs fingers and 28 cascode and diode copies, both centroids 0.00 nm from the array centre
   * - dummies
     - 36 dummies, pitch 11.440 um by 9.500 um
   * - shield
     - 126 switching nets, 2070 crossings of IBN or IBC, every one under VSS metal
   * - p+ tap ring
     - closed around all 773 devices, on VSS
   * - n-well ring
     - closed around all 773 devices, on VDD

For dac6_binary, built from the sizing of ``huesteer size designs/dac6_binary.toml`` with ``huesteer layout`` at commit 0e8be26, the check passed in 0.6 s with 63 units from the wiring of 6 inputs (725 transistors), a largest group offset of 0.00 nm, 20 M_cs fingers and 12 cascode and diode copies at 0.00 nm, 36 dummies at a pitch of 15.240 by 9.990 um, and 69 switching nets over 2070 crossings of IBN or IBC, every one under VSS metal.

Note that the centroid is that of the unit cells, not of their current sources. Alternate rows are mirrored, so the two M_cs fingers of a unit sit with their mean 1.79 um below its cell's centre in an upright row and 1.79 um above it in a mirrored one. The on-set centroid of the M_cs fingers alone is then off the centroid of all 63 by up to 2.04 um in y (code 1), and the remote halves' M_cs fingers of the two-copy build were 2.21 um right of and 0.26 um below the units' M_cs centroid. These offsets were taken from the device placements in build/gds/dac6_unary.gds of commit 41f487c and were not measured again for the 26 copies. A linear gradient across the array therefore adds an error in proportion to these distances. It matters only where 2 um of the gradient is comparable to a unit's mismatch.

Tests and faults
----------------

tests/test_check_layout.py builds the block from tests/cases/sizing_provisional.toml once and checks mutated copies of its GDS. The edge cases are the moves of one unit that bring the first odd code holding it just inside and just past 5 nm (5 and 6 nm for the unit of code 1, 27 and 28 nm in x or y for the unit of code 4), and a remote half moved by 10 nm (a 5.0 nm offset, passes) and by 11 nm (fails). A swap of the T labels of one point-symmetric pair passes, and a swap across two pairs fails on code 3. A 5 nm slit across the shields over the bottom row's VBN rail fails, and the same slit between the rails passes. A shield removed from one column, a shield whose ties to VSS are cut, and a track's landing stretched on met3 over a VBC rail through a hole in the shield fail on the shield. T labels moved to met3, a drop without its via3, and a GDS without met4 or via3 fail. A dummy removed at a corner or at an edge, a 5 nm cut in either ring, a ring without its contacts, a transistor outside the rings, and a missing or garbled GDS, sizing or kit layer table all fail.

The same file builds dac6_binary from tests/cases/sizing_binary.toml once. A unit of B[0] moved by 5 nm in x passes (4.92 nm) and by 6 nm fails (5.90 nm), and a unit of B[1] moved by 10 nm passes (4.84 nm) and by 11 nm fails (5.33 nm), both ways in x. A group with one track cut short of its bus fails on its weight (B[3] gates 7 switches), and one unit of B[1] traded with one of B[2] fails on both group centroids, while a trade inside B[3] passes. The traded drawings are made by calling the array writer with an edited grouping in the test. A missing B label, a label past the inputs, a label moved onto another group's pin, the binary GDS judged against a unary sizing, and a missing or garbled GDS also fail.

tests/test_sizes.py draws every size from 5 to 8 bits of every architecture with the devices of its own sizing, and the check passes on each of them (the design note Sizes gives the run). The 8-bit blocks hold 255 units and about 2,300 transistors, and each was drawn and checked in under 4 s on two cores in that run.

Sign-off's faults check plants the layout patches from tests/faults in a copy of the project, runs ``make layout`` and then this command, which must fail with the text shown. The three unary ones were caught in ``signoff run signoff/dac6_unary.toml -v`` on commit 41f487c.

At commit 0881d33 each patch was applied to a ``git archive`` copy, the copy was built with ``make layout`` from the proof block's sizing and with ``huesteer layout --sizing build/dac6_binary/sizing.toml`` from dac6_binary's, and check-layout printed the texts below. The unpatched copies passed. missing_dummy and missing_guard_ring plant the same fault in both blocks. lost_centroid_binary is the binary block's own, because the unary patch would move whole groups. The fault tests plant the unary patches on tests/cases/tree_sizing.toml and the binary ones on tests/cases/sizing_binary.toml. Sign-off's faults check itself was not run at that commit.

.. list-table::
   :header-rows: 1

   * - Fault
     - Block
     - Patch
     - Printed
   * - lost_centroid
     - dac6_unary
     - codes 2 and 3 trade units, which are in different pairs
     - code 3: on-set centroid is 19826.97 nm from the array centre
   * - lost_centroid_binary
     - dac6_binary
     - the first units of B[1] and B[2] trade places
     - B[1]: group centroid of 2 units is 53340.00 nm from the array centre, and B[2] (4 units) at 26670.00 nm
   * - missing_dummy
     - dac6_unary
     - the dummy in the middle of the bottom row is not placed
     - no unit or dummy at (86.250, 9.250) um, beside T[49] below, T[57] lower right, T[61] lower left
   * - missing_dummy
     - dac6_binary
     - as for dac6_unary
     - no unit or dummy at (108.730, 13.495) um, beside B[5] lower right, B[5] below, B[5] lower left
   * - missing_guard_ring
     - both
     - the left side of the p+ ring's tap stops 0.5 um above the bottom side
     - p+ tap ring is open, gap at (2.835, 3.265; 3.265, 3.765) um

Implant rules
-------------

The sign-off's KLayout deck holds the width and spacing of nsdm and psdm, but none of the other n/psd rules of the SKY130 periphery rules. Magic's full rules don't hold the enclosure either, since a tap strip enclosed by 0.12 um passed them. ``huesteer check-implants`` holds those rules on each GDS that it is given, over the whole hierarchy of its one top cell, and ``make test`` runs it on every file in build/gds after the layout check:

.. code-block:: none

   python3 -m huesteer check-implants build/gds/*.gds

A diffusion or tap shape takes the type of the implant that overlaps it.

.. list-table::
   :header-rows: 1
   :widths: 15 65 20

   * - Rule
     - Passes when
     - Value
   * - nsd.5a, psd.5a
     - the implant encloses every diffusion shape under it, measured in the Euclidean metric. An edge that butts a tap is exempt
     - 0.125 um
   * - nsd.5b, psd.5b
     - the same for tap, with edges that butt diffusion exempt
     - 0.125 um
   * - nsd.7, psd.7
     - the implant keeps away from diffusion and tap under the other implant, butting edges aside
     - 0.130 um
   * - n/psd.8
     - no diffusion or tap lies under both implants
     -
   * - n/psd.9
     - every diffusion and tap lies under one of them
     -
   * - nsd.10a, psd.10b
     - every nsdm polygon, and every psdm polygon, has at least the rule's area
     - 0.265 um², 0.255 um²

Rule n/psd.6 (the implant reaches a butting edge) has no part of its own. An implant that stops short of a butting edge leaves bare diffusion or tap, which n/psd.9 catches, and one that runs past it covers the other side too, which n/psd.8 catches. The exemptions of n/psd.9 (seal rings, die-edge diffusion rings, gated_npn and areaid.zer) don't occur in these cells. Each failing rule prints the cell, its count and the centres of its first three markers in um. A missing, unreadable or empty GDS, one with more than one top cell, and a call with no GDS fail.

The kit's older KLayout deck (sky130A.lydrc, run from a copy outside the project with its FEOL group switched on) merges nsdm and psdm before it measures the enclosure. On dac6_unary_unit it reports the same two taps as check-implants on the build of commit 1dbb20e (its n/psdm.5b) and nothing on the build of commit e02771b. It doesn't flag an implant that ends flush with a tap, as a p+ strip of beta_reference did at 1dbb20e, and check-implants does (tests/test_check_implants.py).

The tap strips of the unit, its dummy and the remote rows carry their implant 0.125 um past the tap's inner edge, 5 nm beyond the met1 rail. tests/faults/short_tap_implant.patch stops the implant at the rail, and tests/test_faults.py holds that check-implants then fails nsd.5b and psd.5b in dac6_unary_unit, dac6_unary_remote and dac6_unary, and passes the tree.
