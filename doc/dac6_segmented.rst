dac6_segmented array
====================

dac6_segmented is the segmented variant of the proof block. The three MSBs are decoded outside the block into seven thermometer inputs T[6:0], each of which drives a segment of 8 units, and the three LSBs drive binary groups of 4, 2 and 1 units on B[2:0]. The array holds the same 63 units in a grid of 9 columns by 7 rows with one ring of dummy units. It is built from its own design input, designs/dac6_segmented.toml (``architecture = "segmented"``, ``unary_bits = 3``), and has its own cells: dac6_segmented_unit, dac6_segmented_dummy, dac6_segmented_remote, dac6_segmented_remote_half and dac6_segmented_tree. The unit cell, the remote bias and the bias tree are the designs of dac6_unary, sized anew for this block.

.. list-table:: dac6_segmented ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - T[0] to T[6]
     - in
     - T[j] steers the 8 units of segment j to IOUT when high. T[j] must be high while code div 8 exceeds j.
   * - B[0] to B[2]
     - in
     - B[k] steers the 2^k units of its group to IOUT when high (bit k of the code). T[0] to T[6] and B[0] to B[2] are CMOS inputs of the block's own supply, low at VSS and high at VDD, since each unit's inverter runs on VDD. Logic on a lower supply must drive them through level shifters.
   * - IBN
     - inout
     - 26 unit currents in, the VBN net (the remote bias's M_cs diode node)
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

The grouping is built by ``grouping.build("segmented", 6, 3)`` and written into the [array] table of sizing.toml, as for dac6_binary. Every group is a set of point-symmetric pairs about the array centre, and B[0] is the centre unit, so the centroid of every group and of the on-set of every code is the centre. The pairs start as runs of the unary switching order and are then swapped between groups while a swap lowers the worst code's error under a quadratic gradient. For a gradient of one unit per pitch^2 that error is 10.7 units, against 12.0 for dac6_binary and 30.0 for dac6_unary (``grouping.quadratic_error``).

.. image:: dac6_segmented_grouping.png

``python3 doc/dac6_segmented_plots.py`` draws the map above from ``grouping.build("segmented", 6, 3)`` and the layout picture below from build/gds/dac6_segmented.gds.

Sizing
------

The worst code steps of the segmented array are the segment carries (code 7 to 8, 15 to 16 and so on), where 8 units of a segment replace the 7 of B[2:0]. Sign-off's statistic through this grouping comes to 12.6 unit sigmas for DNL and 13.1 for INL, against 20.1 and 12.5 for dac6_binary. The sizer's numpy statistic (10,000 draws) sets a unit target of 2.78% at the worst corner, and DNL binds. M_cs is then grown with W and L together, at a V_OV of 0.35 V, until the unit sigma at ss_cold meets it.

.. list-table:: Sizing of dac6_segmented (huesteer size at commit 280a370) against dac6_binary (at commit 7976106)
   :header-rows: 1

   * - 
     - dac6_binary
     - dac6_segmented
   * - M_cs
     - 2 fingers of 0.75/7.57 um (11.36 um²)
     - 2 fingers of 0.47/4.73 um (4.45 um²)
   * - cascode
     - 0.84/1.5 um
     - 0.84/1.0 um
   * - unit sigma at ss_cold (tt)
     - 1.71% (1.42%)
     - 2.76% (2.31%)
   * - unit target, binding row
     - 1.72%, DNL
     - 2.78%, DNL
   * - predicted DNL / INL at ss_cold, LSB
     - 0.348 / 0.216
     - 0.348 / 0.363
   * - remote copies N (IBN), matching pick
     - 26 (26 uA), pick 10
     - 26 (26 uA), pick 22
   * - PMOS diode units of the tree, tree static current by hand
     - 3, 37 uA
     - 4, 39 uA

The matching pick of the tree takes 22 remote copies, which hold the full-scale spread to |mean| + 3 sigma of 3.00% at ss_cold in the sizer's prediction (2.92% with 26). In dac6_binary the pick of 10 copies left the bias nodes slow to recover from a full-scale step. Here the pick was tried once. A copy of commit bc802f6 without ``remote_copies``, built by ``make all BLOCKS=dac6_segmented``, settled in 23.8 ns at tt (``signoff sim signoff/dac6_segmented.toml settling --corner tt``, extracted netlists, bias_kick 115 mV), against 21.3 ns with 26 copies in the sign-off run below. The slow recovery does not arise, and designs/dac6_segmented.toml keeps ``remote_copies = 26`` only for the same IBN of 26 uA as the other 6-bit blocks. The pick would save 4 uA in the tree and about 10 um of height in the remote bias (55.84 um against 65.64 um).

Floorplan
---------

.. image:: dac6_segmented_layout.png

The block is 177.56 um by 105.53 um (18,738 um², the area row of the sign-off run below). The floorplan is that of dac6_binary: the units and a ring of dummies in mirrored rows, the two remote halves turned by 180 degrees about the array centre, VBN and VBC spines on both sides, the IOUT and IOUTB buses above the grid, a p+ tap ring on VSS and an n-well ring on VDD. The unit is 11.90 um by 9.57 um. Each unit keeps its own met4 T track over its column's VSS shield plate. The tracks of one input end on a met3 bus of that input below the grid, and the track of the group's first unit goes on to the input's pin at the bottom edge. B[0] has one unit and needs no bus, so nine buses lie below the grid.

The layout check finds each group from the switches that its input gates, holds its unit count to 8 for a segment and 2^k for B[k], holds its centroid at the array centre within 5 nm, and runs the remote bias, dummy, shield and ring parts of dac6_unary (Layout check). ``huesteer check-layout build/gds/dac6_segmented.gds --sizing build/dac6_segmented/sizing.toml`` passed on the build of commit 280a370 (36 dummies, 73 switching nets under VSS metal at 2070 crossings of IBN or IBC, both rings closed around 773 devices).

Benches
-------

The benches in benches/dac6_segmented are those of dac6_binary, on the segmented cells. Each bench instantiates the extracted tree and the extracted array together, with IREF (4 uA) as an ideal current from VDD, and holds both outputs at 1.65 V with ideal sources unless it sweeps them. The configuration is signoff/dac6_segmented.toml, which includes the locked limits of the block and adds the project's own rows as for dac6_binary.

Every bench that drives the array drives T[6:0] and B[2:0] from one code, and these decks are written by ``python3 benches/write_benches.py dac6_segmented``. In the linearity, supply, ground and compliance decks a code source sets behavioural drivers. T[j] is min(1, max(0, floor((code + 0.5) / 8) - j)) times the supply, and B[k] is floor((code + 0.5) / 2^k) - 2 floor((code + 0.5) / 2^(k + 1)) times the supply. The linearity deck sweeps the code over the 64 codes. The full-scale decks hold code 63, and their drivers follow the swept VDD as a decoder on the same supply would. The settling deck steps the code from 0 to 63 at 100 ns, back to 0 at 1100 ns, to 31 at 2100 ns, to 32 at 2400 ns and back to 31 at 2700 ns. The writer gives every input its own piecewise-linear source from that sequence, and every input that changes at a step ramps over the same 0.2 ns. The unit, tree and tree_ramp decks drive no input and are written by hand.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - supply, ground, compliance
     - code 63, as for dac6_binary
     - fs_ua, fs_change_pct, idd_ua, idd_error_pct; up_pct, down_pct
   * - linearity
     - one DC sweep of the code source over 64 codes, paused after each code to print the Newton iterations
     - dnl_lsb, inl_lsb (endpoint line), unit_error_pct (the unit of B[0], code 1 minus code 0), fs_ua (code 63)
   * - settling
     - full-scale step and back, then the segment carry from 31 to 32 and back
     - rise_ns, fall_ns, settle_ns, the bias kicks, rise_area_lsb_ns, fall_area_lsb_ns, carry_up_ns, carry_down_ns, glitch_up_lsb, glitch_down_lsb, glitch_peak_lsb, glitch_up_lsb_ns, glitch_down_lsb_ns, glitch_area_lsb_ns
   * - unit
     - one dac6_segmented_unit on its remote bias, from ideal IBN (26 uA) and IBC (2 uA)
     - iout_ua, steered_ua, fs_change_pct
   * - tree, tree_ramp
     - dac6_segmented_tree feeding one remote bias
     - ibn_ua, ibc_ua, supply and ground changes, supply_error_pct, ramp_error_pct

The tree draws 39 uA by hand (8 uA main leg, 1 uA twice for the VCN feed, 1 uA VCP feed, 26 uA IBN and 2 uA IBC), so the supply bench expects 43 uA with IREF. tests/test_benches_segmented.py holds each current typed into the decks, and the tree rows of the configuration, against a copy of the sizing in tests/cases/segmented_sizing.toml, and that copy against the sizing of the build.

ngspice reads an index past the end of a vector as its last element and only warns. A linearity sweep cut short would therefore still print figures, with its last code read as code 63. The segmented deck prints its figures only when the sweep holds all 64 codes, so such a run has no figures and fails. The decks of dac6_unary and dac6_binary print without this guard.

A unit of T[3] at half its current gives a DNL of 1 - 0.5 x 63 / 62.5 = 0.496 LSB at code 32. That is the step that the halved_unit fault moves, because the 32nd unit in input order belongs to T[3].

Segment carry
-------------

At the carry from code 31 to 32, T[3] rises while B[2:0] fall, so 8 units arrive at IOUT and 7 leave. The settling deck measures it as the binary deck measures the major carry. After each carry edge IOUT is read against its mean over the last 100 ns of that phase, in LSB of the full-scale step. The peak of the deviation is glitch_up_lsb or glitch_down_lsb, and its integral over the 200 ns after the edge is glitch_up_lsb_ns or glitch_down_lsb_ns. glitch_area_lsb_ns, the figure of the stretch row carry_glitch, is the larger magnitude of the two areas. The carry must settle to 0.5 LSB within 150 ns (carry_up_ns, carry_down_ns), and the deck fails when it does not, when the run is cut short, or when the bias nets are missing.

The measurement is tested on stand-ins whose inputs drive their weights through poles. With equal poles the carry lags by one unit's pole, and with a slow T[3] or a slow B[2:0] the areas are the hand figures 7 tau_B - 8 tau_T, plus half of the edge for each unit. Triangles added after the edges check that the larger peak and area are taken in both orders and that the figures count in LSB of the full-scale step. A carry that crosses 0.5 LSB 142 ns after its edge passes, and one at 152.5 ns fails.

The areas are compared at one point with a second estimate, as for dac6_binary (Verification of dac6_binary). Against an ideal steering at the start of the edge, a unit that leaves IOUT gives one 63rd of the full-scale falling area and a unit that arrives one 63rd of the rising area. The upward carry is then (7 fall + 8 rise) / 63 and the downward carry (8 fall + 7 rise) / 63. On the schematic netlists of the build at tt (commit c02bd87, the settling deck run on the netlists with the tt header), the full-scale areas were -68.2 and +97.1 LSB ns, so the estimate is 2.13 LSB ns up and 4.76 LSB ns down, against 2.05 and 4.67 LSB ns measured. The estimate leaves out the 24 units of T[2:0], which stay on through the carry and feel the kick of the 15 moving units. tests/test_benches_segmented.py holds the measured areas within 15% of the estimate, and also checks that they are not within 30% of the estimate with the edges swapped (4.76 up and 2.13 down), which is a factor of two away on the upward edge. Before the deck's time step was mended (Time step of the settling deck), the same comparison gave 2.32 and 4.66 LSB ns measured against 2.08 and 4.56 estimated (commit e024299).

On the extracted netlists the estimate does not hold, as in dac6_binary. The full-scale edges there kick VBC by 107 mV to 121 mV, and the recovery of the bias lines dominates their areas (-39.8 and +104.5 LSB ns at tt), while the carry moves only 15 units. The estimate gives 6.6 LSB ns for the upward carry against 2.6 LSB ns measured (commit c02bd87). On the extracted netlists the glitch is held instead against the same deck at half the time step (Time step of the settling deck).

Results
-------

The figures below come from ``signoff run signoff/dac6_segmented.toml -v`` on the build of commit c0c36b6 (``make all BLOCKS=dac6_segmented``), pinned to two cores. It ended SIGNOFF PASS (drc, lvs, pex, spec 21 of 21, faults 5 of 5) in 1,251 s of wall time and 1,843 s of CPU (user and system, from /usr/bin/time). Statistical rows are mean + 3 sigma over 30 fixed-seed samples at each corner, and full_scale_spread gives mean - 3 sigma and mean + 3 sigma of code 63. The corner values were read from the run's logs.

The settling, bias_kick and carry_glitch rows come instead from the settling deck of commit c02bd87, whose time step was mended after that run (Time step of the settling deck). It was run at each corner by ``signoff sim signoff/dac6_segmented.toml settling --corner NAME`` on the extracted netlists of a build of the same sources. With the deck of commit 97b347d, that build gave the settling figures of the c0c36b6 run to every digit that these notes hold. A whole sign-off run with the new deck has not been made.

.. list-table:: dac6_segmented at each corner (extracted netlists)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - dnl (LSB)
     - 0.254
     - 0.285
     - 0.220
     - 0.5
   * - inl (LSB)
     - 0.286
     - 0.321
     - 0.247
     - 1.0
   * - fs_supply (%)
     - 0.029
     - 0.034
     - 0.024
     - 1.0
   * - fs_ground (%)
     - 0.0008
     - 0.0008
     - 0.0007
     - 1.0
   * - fs_compliance (%)
     - 0.106
     - 0.081
     - 0.126
     - 1.0
   * - full_scale (uA)
     - 63.07
     - 63.04
     - 63.10
     - 61.74 to 64.26
   * - full_scale_spread (uA)
     - 61.40 to 64.91
     - 61.14 to 65.16
     - 61.66 to 64.68
     - 59.85 to 66.15
   * - settling (ns, stretch)
     - 21.3
     - 19.3
     - 23.9
     - none
   * - bias_kick (mV, stretch)
     - 115.1
     - 107.2
     - 121.2
     - none
   * - carry_glitch (LSB ns, stretch)
     - 6.1
     - 3.8
     - 9.5
     - none

The unit and tree rows pass at every corner (unit current 1.0003 to 1.0005 uA, IBN 26.01 to 26.03 uA, IBC 2.0004 to 2.0019 uA, static current of the tree 0.19% to 0.39% above the hand sum, start-up error at most 0.11%). dnl_nominal is at most 3.1e-10 LSB. unit_mismatch, the sigma of B[0]'s unit at tt, is 1.81%.

The project's own studies of the run folder (the commands of ``make signoff-study``, run one by one for this block) gave the following. A first whole run of the same build at commit bc802f6 had the same figures and failed only on its stale pending row, and the studies gave the same output on its folder.

- ``huesteer budget``: 120 ngspice runs, 93 of them linearity, worst code 16 Newton iterations (ff_hot, sample 16, code 8), against the limit of 25.
- ``huesteer check-sigma``: PASS. The pooled group currents give unit sigmas of 2.03%, 2.27% and 1.76% at tt, ss_cold and ff_hot against 2.19%, 2.47% and 1.87% predicted (ratios 0.92 to 0.94). The largest |DNL| and |INL| come to 0.92 to 1.01 of their prediction, and unit_mismatch to 0.83 of it.
- ``huesteer coupling``: 5.65 fF from the switching nets to IBN (largest 0.556 fF from T[4]) and 19.81 fF to IBC (largest 1.903 fF from T[1]).
- ``huesteer check-spread``: PASS. Full-scale sigma 0.93%, 1.06% and 0.80% at tt, ss_cold and ff_hot against 0.82%, 0.95% and 0.70% predicted (ratios 1.12 to 1.14).
- ``huesteer step-check`` on the tt settling deck at half the time step (0.05 ns): FAIL. The settling and kick figures moved by at most 2.0% and the carry peaks by 3.5% and 1.3%, but the carry areas moved from 2.20 to 2.50 LSB ns up (13.8%) and from 5.75 to 6.30 LSB ns down (9.6%), against the 5% that the study holds. The deck of commit c02bd87 passes it (Time step of the settling deck).

The carry settles to 0.5 LSB within 0.58 ns at every corner. Its peaks are 63 LSB to 136 LSB and last under a nanosecond, set by the edge feeding through the switches' gate capacitance into the ideal output source, as in dac6_binary. Its areas are 2.6 LSB ns up and 6.1 LSB ns down at tt, largest at ff_hot (9.5 LSB ns) and smallest at ss_cold (3.8 LSB ns).

Corner crossings
----------------

The shortest benches ran once, outside CI, at the crossings that the specification's ranges allow, with ``signoff run signoff/crossings_segmented.toml --only spec -v`` on the build of commit abe2fa4 (two cores, spec 776 s). Every row held (12 of 12). As for dac6_binary, the block has no resistor and these benches are DC, so a passives corner gives the figures of the transistor corner at its supply and temperature.

.. list-table:: dac6_segmented at the crossings (extracted netlists)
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
     - 63.069
     - 0.029
     - 0.0008
     - 0.106
     - 
     - 
     - 
   * - ss, 3.0 V, -40 C
     - 63.040
     - 0.034
     - 0.0008
     - 0.081
     - 0.285
     - 0.321
     - 61.14 to 65.16
   * - ff, 3.0 V, 125 C
     - 63.084
     - 0.024
     - 0.0008
     - 0.110
     - 0.220
     - 0.247
     - 61.64 to 64.66
   * - ff, 3.6 V, 125 C, passives high
     - 63.099
     - 0.024
     - 0.0007
     - 0.126
     - 0.220
     - 0.247
     - 61.66 to 64.68
   * - ss, 3.0 V, -40 C, passives low
     - 63.040
     - 0.034
     - 0.0008
     - 0.081
     - 0.285
     - 0.321
     - 61.14 to 65.16
   * - ss, 3.0 V, 125 C
     - 63.053
     - 0.021
     - 0.0007
     - 0.120
     - 0.197
     - 0.221
     - 61.69 to 64.56
   * - ff, 3.6 V, -40 C
     - 63.095
     - 0.039
     - 0.0009
     - 0.129
     - 0.318
     - 0.359
     - 61.09 to 65.32

The linearity bench ran at every crossing but tt with 30 fixed-seed mismatch samples, and dnl and inl are mean + 3 sigma. The worst crossing for dnl and inl is ff at 3.6 V and -40 C (0.318 LSB and 0.359 LSB), as for the other two blocks. It is not one of the locked corners and sits 0.033 LSB and 0.038 LSB above ss_cold. The unit rows held too (unit current 1.0003 to 1.0005 uA, unit_compliance at most 0.129%), and IBN moved by at most 0.039% over the supply (tree_ibn_supply).

Time step of the settling deck
------------------------------

The settling deck sets ``trtol=0.01`` in its options, against ngspice's default of 7, and lets the step grow to 1 ns away from the edges (``tran 0.1n 3000n 0 1n``). Both are written by benches/write_benches.py and came in with commit c02bd87. The hand-written settling deck of dac6_binary took the same two settings at commit e478d2a (see its notes), and that of dac6_unary keeps the default trtol with its 1 ns largest step.

With the default trtol and the fixed 0.1 ns step of the earlier deck, the step grew to 0.075 ns inside each 0.2 ns input ramp and to 0.087 ns just after it, so the lobes of the carry spike were drawn from a few time points each. Most of each carry area comes from those lobes. In a tt run with trtol at 0.1, the first nanosecond after the edge gives 3.43 LSB ns of the 2.65 LSB ns up and 5.69 of the 6.14 LSB ns down, and the tail from 1 ns to 200 ns adds -0.77 and +0.45 LSB ns. In the runs we compared, the final values over the last 100 ns of each phase agreed to seven digits and the tail to 0.01 LSB ns, so the areas followed the sampling of the lobes. meas integ also takes Simpson's rules over runs of equal steps, which moved the sum further on so few points. At the 0.1 ns step it gave 2.20 LSB ns up against 2.15 LSB ns by the trapezoidal rule on the same points, and at 0.05 ns 2.50 against 2.79 LSB ns.

The attempts below were made on the tt deck that signoff sim wrote for the extracted netlists, each run once at the step named and once at half of it (half the step and half the largest step, as step-check does), one ngspice thread on one core. Run times are wall seconds of the run at the full step, beside other work on the machine, and vary by about a third between repeats.

.. list-table:: Attempts on the tt settling deck (build of commit 97b347d)
   :header-rows: 1

   * - Setting
     - Carry areas up and down (LSB ns)
     - Largest move at half the step
     - Run time (s)
   * - default trtol, 0.1 ns step (earlier deck)
     - 2.20, 5.75
     - 13.8%, glitch_up_lsb_ns
     - 204
   * - default trtol, 0.05 ns step
     - 2.50, 6.30
     - 3.6%, glitch_up_lsb_ns
     - 374
   * - trtol=1
     - 2.77, 6.10
     - 4.6%, glitch_down_lsb_ns
     - 220
   * - trtol=0.1
     - 2.65, 6.14
     - 1.8%, glitch_up_lsb
     - 176
   * - default trtol, largest step 1 ns
     - 2.19, 6.14
     - 10.4%, glitch_up_lsb_ns
     - 24
   * - chgtol=1e-16, largest step 1 ns
     - 2.65, 5.64
     - 8.3%, glitch_down_lsb_ns
     - 25
   * - trtol=1, largest step 1 ns
     - 2.80, 6.18
     - 1.3%, glitch_down_lsb_ns
     - 19
   * - trtol=0.1, largest step 1 ns
     - 2.65, 6.13
     - 0.41%, glitch_up_lsb
     - 20
   * - trtol=0.1, largest step 2 ns
     - 2.63, 6.13
     - 0.76%, rise_ns
     - 12
   * - trtol=0.01, largest step 1 ns (commit c02bd87)
     - 2.62, 6.10
     - 0.66%, glitch_down_lsb
     - 21
   * - trtol=0.01, largest step 2 ns
     - 2.62, 6.10
     - 1.0%, glitch_up_lsb
     - 16

A tighter truncation error settles the areas, and once it sets the step near the edges, the step can grow elsewhere. Without it a 1 ns largest step fails, as the 0.25 ns step of dac6_binary did (case 37 of the design review). trtol=1 passed with a 1 ns largest step, but its upward area is 7% above that of trtol=0.01 (2.80 against 2.62 LSB ns). trtol=0.1 settles the extracted deck, but the schematic run of the tests (Segment carry) then moves its areas by 7.0% and 6.9% at half the step, against 0.56% and 0.26% with trtol=0.01. The tighter trtol costs 9% more time points (3,603 against 3,302 at tt). A 2 ns largest step would save about 1,500 of those points, but the settling times and the carry peak then move by 0.6% and 1.0% at half the step, and the settling times sit about 0.9% below those of the runs at a fixed 0.05 ns step. We kept 1 ns, the largest step of the dac6_unary deck.

The table below holds the settling deck at each corner before and after the change, each run once by ``signoff sim signoff/dac6_segmented.toml settling --corner NAME`` on one core (wall seconds from /usr/bin/time), and ``huesteer step-check`` with the nine figures of ``make signoff-study`` on each run's folder.

.. list-table:: Settling deck of commits 97b347d (before) and c02bd87 (after), extracted netlists
   :header-rows: 1

   * - 
     - tt
     - ss_cold
     - ff_hot
   * - run time before, after (s)
     - 193, 35
     - 172, 30
     - 176, 28
   * - carry areas up and down before (LSB ns)
     - 2.20, 5.75
     - 0.66, 3.19
     - 5.74, 10.11
   * - carry areas up and down after (LSB ns)
     - 2.62, 6.10
     - 1.03, 3.76
     - 4.98, 9.46
   * - step-check after, largest move
     - 0.66%, glitch_down_lsb
     - 0.38%, glitch_down_lsb
     - 0.27%, glitch_up_lsb
   * - step-check after, carry areas
     - 0.01%, 0.07%
     - 0.04%, 0.03%
     - 0.08%, 0.02%

step-check passed at every corner, and its runs at half the step took 33 s to 48 s, well inside the 600 s that huesteer allows an ngspice run. An earlier run of the same deck took 24 s, 36 s and 33 s at the three corners, so the three settling runs of a sign-off should take about 440 s less CPU than before. The earlier deck was off by up to 57% (the upward area at ss_cold), and the carry_glitch row rose at tt and ss_cold and fell at ff_hot.

Faults
------

The configuration plants five faults, each in a copy of the project and its build. Three are layout faults caught by the layout check, and two are caught by rows of the specification.

.. list-table:: Faults of dac6_segmented (sign-off run of commit c0c36b6)
   :header-rows: 1

   * - Fault
     - What it plants
     - Caught by
   * - lost_centroid_binary
     - the first units of inputs 1 and 2 trade places, here a unit of T[1] and a unit of T[2]
     - check-layout: group centroid of T[1] away from the array centre
   * - missing_dummy
     - one dummy of the ring is not drawn
     - check-layout: no unit or dummy at its place
   * - missing_guard_ring
     - the p+ tap ring is left open
     - check-layout: p+ tap ring is open
   * - gate_voltage_tree
     - the remote bias moves onto the tree's ground VSSB
     - fs_ground at 6.40% (ss_cold), against 1%
   * - halved_unit
     - the 32nd unit in input order, a unit of T[3], keeps half of its M_cs fingers
     - dnl_nominal at 0.494 LSB (ff_hot), against 0.1 LSB

The lost_centroid patch of dac6_binary plants in this block unchanged, because it swaps the first units of the second and third inputs of any grouping, and T[1] and T[2] hold different places. The halved unit gives the 0.496 LSB of the hand figure above within 0.5%.

The three 6-bit blocks
----------------------

The table sets the three 6-bit blocks side by side, every figure from one run: the clean-clone CI run of commit 9d8a775 on two cores (.ci/run with CI=true and an empty HOME, pinned to two cores), in which the three sign-off runs started together and ended SIGNOFF PASS. M_cs comes from the sizing of that build. dac6_unary has no carry phase in its settling deck, so its worst glitch is not measured.

.. list-table:: The three 6-bit blocks (worst corner of each row, clean-clone run of 9d8a775)
   :header-rows: 1

   * - 
     - dac6_unary
     - dac6_binary
     - dac6_segmented
   * - M_cs
     - 2 x 0.42/4.27 um, 3.59 um²
     - 2 x 0.75/7.57 um, 11.36 um²
     - 2 x 0.47/4.73 um, 4.45 um²
   * - area (area row)
     - 16,853 um²
     - 23,075 um²
     - 18,738 um²
   * - DNL, mean + 3 sigma
     - 0.113 LSB, ss_cold
     - 0.252 LSB, ss_cold
     - 0.285 LSB, ss_cold
   * - INL, mean + 3 sigma
     - 0.348 LSB, ss_cold
     - 0.160 LSB, ss_cold
     - 0.321 LSB, ss_cold
   * - settling
     - 21.9 ns, ff_hot
     - 40.6 ns, ff_hot
     - 23.9 ns, ff_hot
   * - worst glitch (carry_glitch)
     - not measured
     - 36.8 LSB ns, ff_hot, code 31 to 32
     - 9.5 LSB ns, ff_hot, code 31 to 32
   * - sign-off run on two cores, the three together
     - 1,232 s CPU, 1,857 s wall
     - 1,227 s CPU, 1,856 s wall
     - 1,269 s CPU, 1,873 s wall

The segmented block needs less than half of the binary block's M_cs for the same DNL target, because its worst step moves 15 units where the binary carry moves 63. Its INL is close to that of the unary block, with 1.24 times the M_cs area. The smaller units also make the block 19% smaller than dac6_binary. The carry glitch is a quarter of the binary one, as the carry moves a quarter of the units. The full-scale step settles faster too, which we have not traced.

Tests
-----

tests/test_benches_segmented.py holds 51 tests, with the cases that the three blocks share in tests/bench_cases.py. They regenerate the decks from the writer and compare them with the committed ones, check the drivers against the decoder rule at every code, and check every measurement on ideal stand-ins: a case on each side of a limit where the deck holds one, unequal values in both orders where the deck takes the larger, and a missing net, a run cut short or a sweep cut short, which must fail. The stand-in runs share their ngspice runs through module fixtures. The comparison of the carry on the schematic netlists runs the settling deck once. The whole file took 20 s on two cores at commit c02bd87 (``pytest -q tests/test_benches_segmented.py -n 2``), against 129 s at commit 1de70cd, when that run took 121 s at the fixed 0.1 ns step. tests/test_design.py loads designs/dac6_segmented.toml and checks its inputs and cells.
