dac6_binary array
=================

dac6_binary is the binary-weighted variant of the proof block. It holds the same 63 units in a grid of 9 columns by 7 rows with one ring of dummy units, but bit k (input B[k]) drives 2^k units, so a code needs no thermometer decoder. It is built from its own design input, designs/dac6_binary.toml (``architecture = "binary"``), and has its own cells: dac6_binary_unit, dac6_binary_dummy, dac6_binary_remote, dac6_binary_remote_half and dac6_binary_tree. The unit cell, the remote bias and the bias tree are the designs of dac6_unary, sized anew for this block.

.. list-table:: dac6_binary ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - B[0] to B[5]
     - in
     - B[k] steers the 2^k units of its group to IOUT when high. B[0] to B[5] are CMOS inputs of the block's own supply, low at VSS and high at VDD, since each unit's inverter runs on VDD. Logic on a lower supply must drive them through level shifters.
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

Grouping
--------

The grouping is data. ``huesteer size`` writes it into the [array] table of sizing.toml (grid, input pins and the places of each input's units), and the schematic writer, the layout and the layout check read it from there. Every group is a set of point-symmetric pairs about the array centre, and B[0] is the centre unit, so the centroid of every group, and of the on-set of every code, is the centre and a linear gradient cancels at every code. The pairs start as runs of the unary switching order, which alternates inner and outer pairs, and are then swapped between groups while a swap lowers the worst code's error under a quadratic gradient. For a gradient of one unit per pitch^2 that error is 12.0 units, against 33.3 for the runs of the unary order and 30.0 for dac6_unary itself (tests/test_grouping.py).

.. image:: dac6_binary_grouping.png

``python3 doc/dac6_binary_plots.py`` draws the map above from ``grouping.build("binary", 6)`` and the layout picture below from build/gds/dac6_binary.gds.

Sizing
------

The worst code step of a binary array is the major carry from code 31 to 32, where the 32 units of B[5] replace the 31 of B[0] to B[4]. Its sigma is sqrt(63) unit sigmas, and through the binary grouping sign-off's statistic (mean + 3 sigma of the largest |DNL|) comes to 20.2 unit sigmas, against 3.8 for the unary block. The sizer therefore works out the unit target from the block's grouping: the largest unit sigma at which 10,000 numpy draws through the grouping give 0.35 LSB of DNL and 0.7 LSB of INL at mean + 3 sigma, 30% inside the limits. DNL binds at 1.72%. M_cs is then grown with W and L together, so its V_OV stays at 0.35 V, until the unit sigma at the worst corner (ss_cold) meets the target.

.. list-table:: Sizing of dac6_binary against dac6_unary (huesteer size at commit 7976106)
   :header-rows: 1

   * - 
     - dac6_unary
     - dac6_binary
   * - M_cs
     - 2 fingers of 0.42/4.27 um (3.59 um²)
     - 2 fingers of 0.75/7.57 um (11.36 um²)
   * - cascode
     - 0.84/1.0 um
     - 0.84/1.5 um
   * - unit sigma at ss_cold (tt)
     - 3.06% (2.56%)
     - 1.71% (1.42%)
   * - unit target, binding row
     - 5.57%, INL
     - 1.72%, DNL
   * - predicted DNL / INL at ss_cold, LSB
     - 0.117 / 0.384
     - 0.348 / 0.216
   * - remote copies N (IBN)
     - 26 (26 uA)
     - 26 (26 uA)
   * - PMOS diode units of the tree, tree static current by hand
     - 4, 39 uA
     - 3, 37 uA

The larger M_cs matches better, so the tree's matching pick alone takes only 10 remote copies, which hold the full-scale spread to |mean| + 3 sigma of 3.50% at ss_cold in the sizer's prediction. With 10 copies the bias nodes recovered slowly from a full-scale step, and the step settled in 199 ns at tt and ss_cold (``signoff run signoff/dac6_binary.toml`` at commit 7660651, extracted netlists, bias_kick 138 mV). With 26 copies, as in dac6_unary, ``signoff sim signoff/dac6_binary.toml settling --corner tt`` on the extracted build gave 36 ns, so designs/dac6_binary.toml sets ``remote_copies = 26``. The cost is 16 uA more in the tree, a taller remote bias (71.10 um against 28.54 um) and a larger tree (17,581 um² against 14,241 um², from the layout log of ``make all``). The array keeps its size, because the remote halves still fit beside the grid.

The sizer also holds the unit target to the largest unit sigma for which the tree's matching pick can keep the full-scale spread within its aim, 3.85% at ss_cold for 63 units. For dac6_binary DNL still binds at 1.72%. For dac6_unary that limit lies under the INL target of 5.57%, so its sizing now names the full-scale spread as the binding row, at 3.85%. Its smallest stack (3.06% at ss_cold) is already under that, so its M_cs, and every size and count of both blocks, stay as in the table (``huesteer size`` at commit 73764ba).

Floorplan
---------

.. image:: dac6_binary_layout.png

The block is 217.46 um by 106.11 um (23,074 um², the area row of the sign-off run below). The floorplan is that of dac6_unary: the units and a ring of dummies in mirrored rows, the two remote halves turned by 180 degrees about the array centre, VBN and VBC spines on both sides, the IOUT and IOUTB buses above the grid, a p+ tap ring on VSS and an n-well ring on VDD. The unit is wider (15.24 um by 9.99 um against 11.44 um by 9.50 um) because of the longer M_cs fingers. Each unit keeps its own met4 T track over its column's VSS shield plate. The tracks of one input end on a met3 bus of that input below the grid, where no VBN or VBC runs, and the track of the group's first unit goes on to the pin B[k] at the bottom edge. The buses are 0.4 um wide on a 0.8 um pitch, and the grid moves up one pitch for each of the five buses (B[0] has one unit and needs none).

The layout check finds each group from the switches that its input gates, holds its unit count to 2^k and its centroid at the array centre within 5 nm, and runs the remote bias, dummy, shield and ring parts of dac6_unary (Layout check).

Results
-------

The figures below come from ``make signoff``, which started ``signoff run signoff/dac6_binary.toml`` and ``signoff run signoff/dac6_unary.toml`` together on the build of commit 7976106. Both ended SIGNOFF PASS (drc, lvs, pex, spec 21 of 21, faults 5 of 5). Statistical rows are mean + 3 sigma over 30 fixed-seed samples at each corner.

.. list-table:: dac6_binary at each corner (extracted netlists)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - dnl (LSB)
     - 0.212
     - 0.253
     - 0.175
     - 0.5
   * - inl (LSB)
     - 0.135
     - 0.161
     - 0.111
     - 1.0
   * - fs_supply (%)
     - 0.029
     - 0.033
     - 0.024
     - 1.0
   * - fs_ground (%)
     - 0.0005
     - 0.0005
     - 0.0005
     - 1.0
   * - fs_compliance (%)
     - 0.064
     - 0.038
     - 0.103
     - 1.0
   * - full_scale (uA)
     - 63.06
     - 63.03
     - 63.09
     - 61.74 to 64.26
   * - full_scale_spread (uA)
     - 61.68 to 64.54
     - 61.43 to 64.77
     - 61.92 to 64.35
     - 59.85 to 66.15
   * - settling (ns, stretch)
     - 36.1
     - 32.3
     - 40.6
     - none
   * - bias_kick (mV, stretch)
     - 118.2
     - 108.6
     - 126.6
     - none
   * - carry_glitch (LSB ns, stretch)
     - 23.1
     - 11.3
     - 37.9
     - none

The unit and tree rows pass at every corner as for dac6_unary (unit current 1.0001 to 1.0003 uA, IBN 26.01 to 26.03 uA, IBC 2.0004 to 2.0019 uA). unit_mismatch, the sigma of B[0]'s unit at tt, is 1.378% against 1.418% predicted. In the faults check, halved_unit is caught by dnl_nominal at 0.494 LSB (ss_cold) and gate_voltage_tree by fs_ground at 7.0% (ss_cold).

The predicted DNL at ss_cold (0.348 LSB) sits above sign-off's 0.253 LSB. ``huesteer check-sigma --folder`` on the run of the same block with 10 remote copies (commit 7660651) gave ratios of 0.85 to 0.87 for DNL and 0.91 to 0.94 for INL at the three corners, and pooled group sigmas within 2.5% of the prediction (1.427%, 1.701% and 1.177% against 1.418%, 1.702% and 1.148%). The 30 samples read the tail of the largest |DNL| lower than the 10,000 draws of the sizer, and both are inside the check's factor of 1.5.

dac6_unary against dac6_binary
------------------------------

.. list-table:: The two 6-bit blocks, sign-off runs of commit 7976106 started together by ``make signoff`` on eight cores
   :header-rows: 1

   * - 
     - dac6_unary
     - dac6_binary
   * - M_cs
     - 2 x 0.42/4.27 um
     - 2 x 0.75/7.57 um
   * - area (um²)
     - 16,853
     - 23,075
   * - dnl, worst corner (LSB)
     - 0.113 (ss_cold)
     - 0.253 (ss_cold)
   * - inl, worst corner (LSB)
     - 0.348 (ss_cold)
     - 0.161 (ss_cold)
   * - settling, worst corner (ns)
     - 22.0 (ff_hot)
     - 40.6 (ff_hot)
   * - major-carry glitch, worst corner (LSB ns)
     - not measured, code 31 to 32 switches one unit
     - 37.9 (ff_hot)
   * - sign-off CPU and wall time (s)
     - 1,658 and 499
     - 1,808 and 551

The binary block trades INL for DNL, as the statistic says: its worst step is the major carry, while the unary block's INL builds up over the codes. It needs 3.2 times the M_cs area for that, which makes the unit 40% larger and the block 37% larger. It also settles more slowly. Its input nets drive up to 32 switches each, and the switching nets couple 26.4 fF into IBC against 19.2 fF in dac6_unary (10.8 fF from B[5] alone, ``huesteer coupling`` on the extracted netlists of the runs), but we have not separated the causes.

Major carry
-----------

The settling bench steps the code from 31 to 32 and back with one 0.2 ns edge on every input (Verification of dac6_binary). The peak of the deviation is set by the edge feeding through the switches' gate capacitance into the ideal output source (335 LSB up and 361 LSB down at tt for under a nanosecond), so the row holds the area. The carry is back inside 0.5 LSB within 0.92 ns at every corner, and its area is 19.8 LSB ns up and 23.1 LSB ns down at tt. The area follows the edge's coupled charge, largest at ff_hot (37.9 LSB ns) and smallest at ss_cold (11.3 LSB ns). Those figures are from the run of commit 7976106, whose deck held the step at 0.1 ns. Since commit e478d2a the deck sets trtol=0.01 and lets the step grow to 1 ns away from the edges, and the clean-clone run of that commit on two cores gave 19.4 LSB ns up and 22.9 LSB ns down at tt, 36.8 LSB ns at ff_hot and 13.8 LSB ns at ss_cold (carry_glitch). The settling figures did not move (36.1, 32.3 and 40.6 ns).

Corner crossings
----------------

The shortest benches ran once, outside CI, at the crossings that the specification's ranges allow, with ``signoff run signoff/crossings_binary.toml --only spec -v`` on the build of commit 7976106 (six cores, 587 s). Every row held (12 of 12). The block has no resistor and these benches are DC, so a passives corner gives the figures of the transistor corner at its supply and temperature (ss at 3.0 V and -40 C reads the same with passives high or low).

.. list-table:: dac6_binary at the crossings (extracted netlists)
   :header-rows: 1

   * - Crossing
     - full_scale (uA)
     - fs_supply (%)
     - fs_ground (%)
     - fs_compliance (%)
     - dnl (LSB)
     - inl (LSB)
     - full_scale_spread (uA)
   * - tt
     - 63.058
     - 0.029
     - 0.0005
     - 0.064
     - 
     - 
     - 
   * - ss, 3.0 V, -40 C
     - 63.031
     - 0.033
     - 0.0005
     - 0.038
     - 0.253
     - 0.161
     - 61.43 to 64.77
   * - ff, 3.0 V, 125 C
     - 63.074
     - 0.024
     - 0.0006
     - 0.093
     - 0.175
     - 0.111
     - 61.90 to 64.34
   * - ff, 3.6 V, 125 C, passives high
     - 63.089
     - 0.024
     - 0.0005
     - 0.103
     - 0.175
     - 0.111
     - 61.92 to 64.35
   * - ss, 3.0 V, -40 C, passives low
     - 63.031
     - 0.033
     - 0.0005
     - 0.038
     - 0.253
     - 0.161
     - 61.43 to 64.77
   * - ss, 3.0 V, 125 C
     - 63.042
     - 0.020
     - 0.0004
     - 0.099
     - 0.172
     - 0.110
     - 61.89 to 64.28
   * - ff, 3.6 V, -40 C
     - 63.084
     - 0.039
     - 0.0007
     - 0.085
     - 0.256
     - 0.161
     - 61.45 to 64.85

The linearity bench ran at every crossing but tt with 30 fixed-seed mismatch samples, and dnl and inl are mean + 3 sigma. As for dac6_unary, the worst crossing for dnl is ff at 3.6 V and -40 C (0.256 LSB), which is not one of the locked corners and sits 0.003 LSB above ss_cold. The unit rows held too (unit current 1.0001 to 1.0003 uA, unit_compliance at most 0.102%), and IBN moved by at most 0.039% over the supply (tree_ibn_supply).
