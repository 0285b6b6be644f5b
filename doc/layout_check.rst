Layout check of dac6_unary
==========================

``huesteer check-layout`` judges the common centroid, the dummy ring, the shields of the bias lines and the two guard rings of dac6_unary from its GDS alone. It reads the layout as a flat set of shapes and never uses a cell name, an instance or a generator's label inside a cell, so a unit counts where its wiring says it is.

.. code-block:: none

   python3 -m huesteer check-layout build/gds/dac6_unary.gds [--sizing build/dac6_unary/sizing.toml]

The sizing file gives only the grid (rows and columns of [array]). ``make check-layout`` runs the same command, and ``make test`` runs it after ``all`` and before the sign-off run. The command exits with 1 when any part fails or when the check can't run.

Extraction
----------

The GDS numbers come from the kit's KLayout layer table (sky130A.lyp under $PDK_ROOT/sky130A/libs.tech/klayout/tech). We flatten the top cell and extract it with klayout.db's LayoutToNetlist:

- NMOS and PMOS are found where poly crosses diff, PMOS inside the n-well.
- Diff, p+ and n+ tap, poly, li, met1, met2, met3 and met4 are joined through licon, mcon, via, via2 and via3, and the n-well through its n+ taps.
- Port nets are probed at the labels of the top cell only: T[k] on met4, IOUT, IOUTB, IBN and IBC on met3, VDD and VSS on met1.

Units
-----

Each unit is found from its T[k] label. The label's net must gate exactly one NMOS with a source or drain on IOUT, and that NMOS is the unit's steering switch. From the switch we follow the tail to the cascode and from the cascode to the current source gated by IBN, and the T net also gives the inverter. These six devices are the unit.

A unit's centre is the midpoint between the centres of its own two body-tie stripes: the p+ tap stripe nearest to the current source among those whose x span covers it, and the n+ tap stripe found the same way from the inverter PMOS. Both stripes span the unit's pitch less a fixed inset at each end, and they lie at the two rails that the unit shares with the rows above and below, so the midpoint is the centre of the unit's pitch cell whether or not the row is mirrored. The array centre is the centroid of all 63 unit centres.

The units fail when a T label is missing, repeated or past the grid, lies off met4, gates no steering switch or more than one, or reaches a switch that another T label has already reached.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Part
     - Passes when
     - Prints on a failure
   * - centroid
     - for every odd code, the centroid of the units of T[0] to T[code-1] lies within 5 nm (one grid snap) of the array centre
     - each failing code, its offset in nm and its x and y parts
   * - remote bias
     - the devices gated by IBN outside the units (the M_cs fingers) and the devices gated by IBC outside the units (cascode and diode copies) each have their centroid within 5 nm of the array centre, with at least two of each
     - the group, its offset and its x and y parts
   * - dummies
     - each of the eight neighbour places of every unit, one pitch away, holds a unit or a dummy. A dummy is a group of devices in that place with the same kinds and sizes as the unit's seven, every NMOS terminal on VSS and every PMOS terminal on VDD
     - each empty place with the units beside it, or the place whose devices are no tied-off copy
   * - shield
     - no shape of a unit's T net or of its complement (the inverter output that gates the switch into IOUTB) overlaps a shape of IBN or IBC on another layer, from poly to met4, unless VSS metal on a layer between them covers the whole overlap
     - each net, the two layers and the bias net, the number of bare places and the first of them
   * - p+ tap ring
     - one polygon of p+ tap has a hole that holds every transistor of the block, and the polygon is on the net of the VSS label
     - the gap (found by closing the open ring by up to 5 um), the devices left outside, or the net it is on
   * - n-well ring
     - the same for the n-well, on the net of the VDD label
     - as for the p+ tap ring

The pitch is found from the unit centres, which must form as many columns and rows as the sizing's grid, each grouped within 1 um.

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

Note that the centroid is that of the unit cells, not of their current sources. Alternate rows are mirrored, so the two M_cs fingers of a unit sit with their mean 1.79 um below its cell's centre in an upright row and 1.79 um above it in a mirrored one. The on-set centroid of the M_cs fingers alone is then off the centroid of all 63 by up to 2.04 um in y (code 1), and the remote halves' M_cs fingers of the two-copy build were 2.21 um right of and 0.26 um below the units' M_cs centroid. These offsets were taken from the device placements in build/gds/dac6_unary.gds of commit 41f487c and were not measured again for the 26 copies. A linear gradient across the array therefore adds an error in proportion to these distances. It matters only where 2 um of the gradient is comparable to a unit's mismatch.

Tests and faults
----------------

tests/test_check_layout.py builds the block from tests/cases/sizing_provisional.toml once and checks mutated copies of its GDS. The edge cases are the moves of one unit that bring the first odd code holding it just inside and just past 5 nm (5 and 6 nm for the unit of code 1, 27 and 28 nm in x or y for the unit of code 4), and a remote half moved by 10 nm (a 5.0 nm offset, passes) and by 11 nm (fails). A swap of the T labels of one point-symmetric pair passes, and a swap across two pairs fails on code 3. A 5 nm slit across the shields over the bottom row's VBN rail fails, and the same slit between the rails passes. A shield removed from one column, a shield whose ties to VSS are cut, and a track's landing stretched on met3 over a VBC rail through a hole in the shield fail on the shield. T labels moved to met3, a drop without its via3, and a GDS without met4 or via3 fail. A dummy removed at a corner or at an edge, a 5 nm cut in either ring, a ring without its contacts, a transistor outside the rings, and a missing or garbled GDS, sizing or kit layer table all fail.

Sign-off's faults check plants three patches from tests/faults in a copy of the project, runs ``make layout`` and then this command, which must fail with the text shown. All three were caught in ``signoff run signoff/dac6_unary.toml -v`` on commit 41f487c.

Applied to a copy of the package at commit c74fcd2 and built from the proof block's sizing with ``huesteer layout``, the three patches still print the texts below, and the fault tests plant them the same way on tests/cases/tree_sizing.toml. Sign-off's faults check itself was not run at that commit.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Printed
   * - lost_centroid
     - codes 2 and 3 trade units, which are in different pairs
     - code 3: on-set centroid is 19826.97 nm from the array centre
   * - missing_dummy
     - the dummy in the middle of the bottom row is not placed
     - no unit or dummy at (84.450, 9.250) um, beside T[49] below, T[57] lower right, T[61] lower left
   * - missing_guard_ring
     - the left side of the p+ ring's tap stops 0.5 um above the bottom side
     - p+ tap ring is open, gap at (2.835, 3.265; 3.265, 3.765) um
