Beta-multiplier reference
=========================

beta_reference makes the 4 uA IREF of the bias tree on the chip itself, in place of the ideal current of the DAC benches. It is a beta-multiplier loop on nfet_g5v0d10v5 and pfet_g5v0d10v5 with one high_po poly resistor, cascoded where the supply reaches the current, and a start-up circuit that draws only picoamperes once the loop is on. It is signed off as its own block by ``signoff run signoff/beta_reference.toml``, whose benches chain the extracted reference, dac6_unary_tree and dac6_unary with no ideal current anywhere.

.. list-table:: beta_reference ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - out
     - about 4 uA from a cascoded PMOS copy into the tree's input diode, which holds the pin near 0.9 V to 1.1 V
   * - VDD
     - supply
     - 3.0 V to 3.6 V, ties the n-well
   * - VSSB
     - supply
     - ground of the bias reference, shared with the tree; the only net that taps the substrate

Operation
---------

The loop is a beta multiplier whose reference side sits on one extra diode:

- MNA (10/4 nfet) is a diode from VGA to VSSB. MNB (20/2) is a diode from VGN down to VGA.
- MN2_1 and MN2_2 (each 20/2, K = 2 copies of MNB) have their gates on VGN and their sources on RS, and the resistor R1 runs from RS to VSSB.
- The PMOS mirror MPA, MPB and MPO (8/4 pfet) has its gates on VGP. MPB is the diode on the drain of the MN2 pair. MPA feeds VGN through its cascode MPAC, and MPO feeds IREF through MPOC (both cascodes 8/1 with their gates on VCP).
- MNF, a copy of MNA, sinks I from the VCP diode MPD (2/4.45 pfet).

Both sides of the loop carry the same current I, so the resistor carries

    V_R = V_GS,A(I) + V_GS,B(I, V_SB = V_GA) - V_GS,2(I / K, V_SB = V_R)

and I = V_R / R. In a plain beta multiplier MNA is absent, and V_R is only the pair's step, sqrt(2 I / (mu C_ox W / L)) (1 - 1 / sqrt(K)) in strong inversion or U_T ln K in weak inversion. The lifted side adds V_GS,A, which falls with temperature and from the slow to the fast process. Every NMOS body is on VSSB, so MNB and the pair sit at V_SB near 1 V, and their thresholds rise together by about 0.33 V.

MPA feeds VGN, which sits at 1.9 V to 2.3 V, so without a cascode MPA's V_SD would follow VDD one for one. MPAC holds it, and MPOC does the same for the output. The pair's V_DS still follows the supply through VGP, but a change of the pair's V_GS moves V_R by millivolts against its volt, so IREF moves by under 0.1% over the supply range. The diode MPD sets VCP so that MPO sits about 0.2 V above its edge (MIRROR_MARGIN in huesteer/reference.py), with MPOC's threshold taken at its own source.

.. list-table:: Devices, from build/beta_reference/sizing.toml of commit a261472
   :header-rows: 1

   * - Devices
     - Kind
     - W/L (um)
     - Nets (drain, gate, source)
   * - MNA, MNF
     - nfet
     - 10/4
     - VGA, VGA, VSSB; VCP, VGA, VSSB
   * - MNB, MN2_1, MN2_2
     - nfet
     - 20/2
     - VGN, VGN, VGA; VGP, VGN, RS (both copies)
   * - MPA, MPB, MPO
     - pfet
     - 8/4
     - YA, VGP, VDD; VGP, VGP, VDD; YO, VGP, VDD
   * - MPAC, MPOC
     - pfet
     - 8/1
     - VGN, VCP, YA; IREF, VCP, YO
   * - MPD
     - pfet
     - 2/4.45
     - VCP, VCP, VDD
   * - R1
     - res_high_po_0p35
     - 0.35/238.82, eight segments of 30.26
     - RS, VSSB (body VSSB)
   * - MS1, MS4
     - nfet
     - 0.42/1
     - VGP, S, VGN; VCP, S, VSSB
   * - MS3
     - nfet
     - 0.42/4
     - S, VGA, VSSB
   * - MS2
     - pfet
     - 0.42/1
     - S, VGN, VGP (body VDD)

Choice of the resistor
----------------------

The locked corners pair the slow process at -40 C with high passives and the fast process at 125 C with low passives. A plain beta multiplier's current goes as 1 / (mu R²), and the fitted mu C_ox of the nfet at L = 2 um falls from 116.0 uA/V² at ss_cold to 58.3 uA/V² at ff_hot, while U_T, the weak-inversion term, rises by 1.71 from -40 C to 125 C. The plan's plain loop with res_xhigh_po gave 1.61 uA at ss_cold and 12.3 uA at ff_hot (architecture note, section Reference).

The resistor's temperature coefficient works against its passives corner at both locked extremes if it is positive, because the high passives come with the cold. In the sizer's own runs of the kit's model (``huesteer reference size``, commit a261472) res_high_po at 238.82 um measures 255.3 kohm at ss_cold and 223.3 kohm at ff_hot against 238.6 kohm at tt, 1.070 and 0.936 of tt for passives corners of +13.8% and -14.8%. Its body carries +0.051%/K in the model, and the poly width of the slow and fast corners moves it the same way. The resistor thus spreads by 1.14 between the locked extremes, 1.31 in 1 / R². That still leaves a plain loop well outside 4 uA +-30% (5.2 uA over 2.8 uA is 1.86) with the factor of two of the mobility. The lifted side puts V_GS,A into V_R, which is largest at ss_cold and smallest at ff_hot, and that cancels the rest.

The first build used res_xhigh_po, 2 kohm/sq, which needs only 32 um. In ngspice its body shows no temperature change at all (274.4 kohm at ss_cold and 202.8 kohm at ff_hot against 238.6 kohm at tt, exactly its passives corners), though its model card declares tc1 = -2.47e-3/K. That loop was signed off at commit 861eee6 with IREF from 3.715 uA to 4.306 uA at the locked corners and within +-30% at the crossings, but its cancellation leaned on a coefficient that the simulator drops. With the declared one its body would be 24% lower at 125 C than at 27 C. res_high_po needs 239 um, drawn as an eight-segment snake, and its coefficient is applied. The same loop does not cancel the crossings, where the passives run against the transistors, and those are listed below.

Hand calculation at tt
----------------------

From the fitted tables at tt (``huesteer reference size``, commit a261472), at the solution I = 4.236 uA:

- MNA, 10/4 at 4.236 uA: V_TH = 0.776 V, V_OV = 0.202 V, so V_GA = 0.977 V.
- MNB, 20/2 at 4.236 uA and V_SB = 0.977 V: V_TH = 1.104 V, V_OV = 0.088 V, so V_GN = 2.170 V.
- Each of MN2, 20/2 at 2.118 uA and V_SB = V_R: V_TH = 1.115 V, V_OV = 0.044 V, so V_GS,2 = 1.159 V.
- V_R = 2.170 V - 1.159 V = 1.011 V. The pair's share of it, by the square law with mu C_ox = 85.3 uA/V², is 0.029 V.
- R1 at 238.82 um measures 238.6 kohm in the kit's model, so I = 1.011 V / 238.6 kohm = 4.236 uA.

ngspice gives 4.027 uA for the same sizes with IREF held at 1.0 V (the sizer's operating point), 4.9% lower, and the sign-off run on the extracted reference into the extracted tree gives 4.027 uA (commit a261472). The pair and MNB sit at V_SB near 1.0 V, past the fitted 0.6 V of the tables, where the sizer extends the threshold along its last slope. We take the difference to come from there, since 50 mV of V_R is 5% of the current. The sizer first sets R1 to 251.71 um from the tables, runs ngspice at tt, and trims R1 once by the ratio of the two currents to 238.82 um.

Current over corners and crossings
----------------------------------

.. list-table:: IREF (uA): sizer's tables and ngspice operating point with IREF at 1.0 V, and sign-off's extracted reference into the extracted tree (``signoff run signoff/beta_reference.toml`` for the locked corners, ``signoff run signoff/crossings_reference.toml --only spec`` for the crossings), all of commit a261472
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, passives
     - R1 (kohm)
     - Tables
     - ngspice
     - Extracted
   * - tt
     - tt, 3.3 V, 27 C, nominal
     - 238.6
     - 4.236
     - 4.027
     - 4.027
   * - ss_cold
     - ss, 3.0 V, -40 C, high
     - 255.3
     - 4.283
     - 4.024
     - 4.024
   * - ff_hot
     - ff, 3.6 V, 125 C, low
     - 223.3
     - 3.996
     - 3.840
     - 3.840
   * - ss_cold_passives_low
     - ss, 3.0 V, -40 C, low
     - 191.1
     - 5.886
     - 5.540
     - 5.541
   * - ff_hot_low
     - ff, 3.0 V, 125 C, low
     - 223.3
     - 3.996
     - 3.837
     - 3.837
   * - ff_hot_passives_high
     - ff, 3.6 V, 125 C, high
     - 298.3
     - 2.840
     - 2.732
     - 2.732
   * - ff_hot_low_passives_high
     - ff, 3.0 V, 125 C, high
     - 298.3
     - 2.840
     - 2.729
     - 2.729

The iref row holds IREF within 2.8 uA to 5.2 uA at every locked corner, 4 uA +-30%. The tree's mirrors pass the same error on to full scale, which no locked row of the DAC sees, since every full-scale row is relative, and the DAC's compliance held 1.02% at 2.5 times its current in the plan's run (architecture note, section Reference). At the locked corners IREF stays within -4.0% and +0.7% of 4 uA. At the crossings it misses the bound both ways: 5.541 uA (+38.5%) with the passives low at ss, -40 C, and 2.729 uA to 2.732 uA (-31.8% and -31.7%) with the passives high at ff, 125 C. There the resistor's corner and V_GS of MNA push the same way, and the spread between the two, a factor of 2.03, is past the 1.86 that any centring of +-30% allows. The crossings run failed its iref row for these three and passed every other row, start-up included, and signoff/pending lists the miss. ``huesteer reference check-dac`` (commit a261472), which ``make reference`` runs before it draws the cell, feeds the schematic tree and DAC an ideal IREF at the smallest and the largest of these currents, each at its own corner. With 2.729 uA at ff_hot_low_passives_high full scale came to 43.07 uA and moved 0.119% over IOUT from 0.8 V to 2.5 V, and with 5.540 uA at ss_cold_passives_low to 87.30 uA and 0.082%, against the 1% of fs_compliance. The least margin of a saturated device in the sizer's operating points is 133 mV (MPA) at ss_cold, but only 12 mV (MPAC) at ss_cold_passives_low, where VGN is highest.

Crossings study
---------------

We looked once more for a cell that holds IREF within 2.8 uA to 5.2 uA at the three locked corners and the four crossings together, where 5.2 over 2.8 allows a spread of 1.857. We counted a candidate as reaching the bound only with at least 5% to each bound in every form of the model that it depends on. No candidate did, so nothing was built and the signed-off cell stands. Every figure of this section comes from ``build/venv/bin/python doc/beta_reference_crossings.py`` at commit 8ba50bf, with ngspice on one core.

The sizer's header loads the FET parameters of the process corner and the res and cap parameter files of the passives corner (low, nom or high) from the kit's combined continuous library. The resistor cards also read the FET file's poly and active CD, so R moves with the process corner too. Each kind was drawn at about 240 kohm and run with 1 V across it:

.. list-table:: Kit resistors in ngspice, R over R at tt, and the body coefficient against the card's tc1
   :header-rows: 1

   * - Kind
     - Passives low, high (27 C)
     - ss, ff (27 C)
     - ppm/K, -40 C to 27 C and 27 C to 125 C
     - Card tc1 (ppm/K)
   * - res_high_po
     - 0.852, 1.138
     - 0.967, 1.035
     - 437, 625
     - 514
   * - res_xhigh_po
     - 0.850, 1.150
     - 1.000, 1.000
     - 0, -2
     - -2470
   * - res_generic_po
     - 0.873, 1.154
     - 1.087, 0.926
     - 885, 974
     - 892
   * - res_generic_nd
     - 0.900, 1.100
     - 0.907, 1.115
     - 1518, 1443
     - 1422
   * - res_generic_pd
     - 0.843, 1.157
     - 0.904, 1.119
     - 1201, 1475
     - 1259

Only res_xhigh_po has a negative coefficient, and ngspice drops it. res_generic_po is the only kind whose R rises at ss, because its card narrows the body as the poly CD grows, where the res_high_po card widens it. In ngspice 45 the source in series with res_generic_pd reads no current although its body carries 4.2 uA, so the script reads the body. res_iso_pw was left out. Its card's sheet corners are -26.6% and +27.1%, which alone spread 1 / R by 1.73, and a trial deck (not kept) gave 0.097 ohm for 166 um.

The loops were run with an ideal R1 stepped from 10 kohm to 1 Mohm at every corner, and each candidate was read off at its resistor's R at that corner ("estimate"). R1 was set for equal margins to both bounds. The nearest candidates were then run in the sizer's own confirm deck with the kit resistors in series, trimmed at tt to the estimate's value ("direct"). Where both were run, the two spreads agree within 0.2%. "Card tc" rows stretch each res_xhigh_po segment by the card's body factor at the corner's temperature, which stands in for the coefficient that ngspice drops.

.. list-table:: IREF (uA) at the corners and crossings, doc/beta_reference_crossings.py at commit 8ba50bf
   :header-rows: 1

   * - Candidate
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_passives_low
     - ff_hot_low
     - ff_hot_passives_high
     - ff_hot_low_passives_high
     - Max/min
     - How
   * - Signed-off cell: K = 2, MNA 10/4, res_high_po 238.82 um
     - 4.027
     - 4.024
     - 3.840
     - 5.537
     - 3.837
     - 2.732
     - 2.729
     - 2.029
     - direct
   * - K = 16, res_high_po
     - 3.908
     - 3.820
     - 3.878
     - 5.256
     - 3.874
     - 2.773
     - 2.770
     - 1.897
     - estimate
   * - K = 2, res_xhigh_po as ngspice runs it
     - 3.889
     - 3.593
     - 4.152
     - 5.015
     - 4.149
     - 2.906
     - 2.904
     - 1.727
     - estimate
   * - K = 2, res_xhigh_po with its card tc
     - 3.693
     - 2.830
     - 5.145
     - 4.017
     - 5.140
     - 3.752
     - 3.748
     - 1.818
     - estimate
   * - K = 2, res_generic_po 1351 um
     - 4.045
     - 3.615
     - 4.120
     - 4.913
     - 4.116
     - 2.966
     - 2.964
     - 1.657
     - direct
   * - K = 2, res_generic_po without its process term
     - 4.040
     - 3.959
     - 3.754
     - 5.384
     - 3.751
     - 2.707
     - 2.704
     - 1.991
     - estimate
   * - K = 2, res_generic_nd
     - 4.038
     - 4.852
     - 3.035
     - 6.062
     - 3.033
     - 2.404
     - 2.402
     - 2.524
     - estimate
   * - K = 2, res_generic_pd
     - 4.062
     - 4.530
     - 3.276
     - 6.443
     - 3.274
     - 2.262
     - 2.260
     - 2.851
     - estimate
   * - K = 2, 0.25 res_high_po and 0.75 res_xhigh_po in series
     - 3.907
     - 3.679
     - 4.050
     - 5.119
     - 4.046
     - 2.847
     - 2.845
     - 1.799
     - estimate
   * - The same with the card tc
     - 3.781
     - 3.077
     - 4.732
     - 4.341
     - 4.727
     - 3.422
     - 3.419
     - 1.538
     - estimate
   * - K = 16, res_high_po 80.11 um and res_xhigh_po 25.33 um
     - 3.869
     - 3.576
     - 4.147
     - 4.968
     - 4.143
     - 2.931
     - 2.928
     - 1.697
     - direct
   * - The same with the card tc
     - 3.869
     - 3.118
     - 4.931
     - 4.387
     - 4.926
     - 3.575
     - 3.572
     - 1.582
     - direct
   * - K = 2, MNA 4/8, res_high_po 305.90 um
     - 3.910
     - 3.690
     - 4.104
     - 5.181
     - 4.099
     - 2.812
     - 2.810
     - 1.844
     - direct
   * - K = 2, MNA 2/8, res_high_po 349.43 um
     - 3.989
     - 3.597
     - 4.438
     - 4.926
     - 4.362
     - 2.961
     - 2.955
     - 1.667
     - direct
   * - Plain cascoded beta multiplier, K = 8, no MNA, res_generic_nd
     - 3.842
     - 3.245
     - 4.487
     - 4.067
     - 4.472
     - 3.597
     - 3.584
     - 1.383
     - estimate

What each direction gives:

- A larger K adds a PTAT step to V_R, but R1 grows only from 242.6 kohm to 264.9 kohm between K = 2 and K = 16, so the step is about 90 mV against the 1 V of V_GS,A, and K = 16 still spreads by 1.897.
- res_generic_po passes with 5.9% to each bound, and that margin comes wholly from its process term (+8.7% at ss, -7.4% at ff). The term runs against the res_high_po card and against both diffusion resistors, and without it the spread is 1.991. We do not build a cell whose compliance rests on one card's sign, for the same reason that the res_xhigh_po cell was withdrawn.
- A series mix with res_xhigh_po holds the bound both as ngspice runs it and with the card's coefficient, but with 4.6% to the nearer bound at best (K = 16, 0.3 of R1 in res_high_po), and it needs sixteen pair copies. K = 12 with 0.25 of R1 in res_high_po leaves 3.8% with the card tc. res_xhigh_po also brings back false operating points. In working copies of the script (not committed), first with no .nodeset on RS and the joint and then with one placed inside the subcircuit, operating points landed far off the loop, one at tt with VGP and RS near -0.7 V and IREF at 128 uA. With the .nodeset one supply step at ss_cold of the K = 12 card run still landed off, and read 4351% over the supply.
- Taking MNA towards strong inversion lowers its temperature coefficient, but VGN rises with V_GA. With MNA at 4/8 MPAC is 46 mV into triode at ss_cold. At 2/8 MPAC keeps 9 mV at tt, MPA and MPAC leave saturation at ss_cold, and IREF moves 1.2% to 1.7% over the supply at every locked corner.
- A plain cascoded beta multiplier whose weak-inversion pair puts n U_T ln K across a res_generic_nd resistor of about 21 kohm spreads by only 1.383, since the resistor's positive coefficient takes up part of the rise of U_T. It has no MNA and no start-up yet, so it is a new cell rather than a change of this one. Its V_R is about 80 mV, so an offset of the pair, which is not simulated, is a twelve times larger share of the current than in the present cell.

The direct run of the signed-off cell read 0.187% over the supply at ss_cold_passives_low, where the sizer's run of the same cell (``huesteer reference size`` at commit ca8358c) reads 0.099%. Only the .nodeset on RS differs, and the first supply step settled 0.09% low. That deck with ``.options reltol=1e-5`` added, run by ngspice alone, read 5.5418 uA for that step, against 5.5370 uA at the default reltol and 5.5427 uA for the next step. The reference bench sets no reltol either, so the iref_supply row's 0.25% sits within a few reltol of ngspice's default.

Start-up
--------

The loop has a second operating point with no current at all: VGA, VGN and RS at VSSB, VGP and VCP at VDD. In that state MS2's gate (VGN) is at VSSB and its source (VGP) at VDD, so it pulls S up to VGP. S turns on MS1, which lets current from VGP into VGN and so starts both the diodes and the pair, and MS4, which pulls VCP down so that the cascodes MPAC and MPOC conduct. MNF, the only other pull on VCP, waits for VGA. Once the loop runs, MS3 (gated by VGA) holds S at VSSB, and MS2 is off because VGN sits above VGP less a threshold. The start-up then draws only MS2's leakage, 3.3 pA at tt and 31.2 pA at ff_hot (row start_up_current, commit a261472), and MS1 and MS4 sit with their gates at VSSB.

Four benches start the extracted reference into the extracted tree and one remote bias at every corner, and hold IREF within 2% of its operating point at a stated time:

.. list-table:: Start-up (sign-off run of commit a261472), IREF within 2% of its operating point from the time given, and VDD then
   :header-rows: 1

   * - Bench, row
     - Read at
     - tt
     - ss_cold
     - ff_hot
   * - ramp_fast, start_up_fast: VDD from 0 in 10 us, every node at 0 (uic)
     - 40 us
     - 8.9 us, 2.92 V
     - 12.9 us, 3.00 V
     - 6.2 us, 2.22 V
   * - ramp_slow, start_up_slow: VDD from 0 in 1 ms, every node at 0 (uic)
     - 1.05 ms
     - 728 us, 2.40 V
     - 888 us, 2.66 V
     - 607 us, 2.19 V
   * - held, start_up_held: full VDD, the loop's nets held at the zero-current state by .ic without uic
     - 30 us
     - 0.55 us
     - 0.52 us
     - 0.41 us
   * - dip, start_up_dip: VDD down to 1 V from 11 us to 21 us and back by 22 us, from the operating point
     - 62 us
     - 22 us
     - 22 us
     - 22 us

.. list-table:: Start-up at the crossings (``signoff run signoff/crossings_reference.toml --only spec`` of commit a261472), IREF within 2% from the time given, and VDD then; ss_cold_low is ss_cold
   :header-rows: 1

   * - Bench
     - ss_cold_passives_low
     - ff_hot_low
     - ff_hot_passives_high
     - ff_hot_low_passives_high
   * - ramp_fast
     - 12.8 us, 3.00 V
     - 7.2 us, 2.16 V
     - 6.2 us, 2.23 V
     - 7.3 us, 2.17 V
   * - ramp_slow
     - 886 us, 2.66 V
     - 727 us, 2.18 V
     - 575 us, 2.07 V
     - 688 us, 2.06 V
   * - held
     - 0.38 us
     - 0.45 us
     - 0.55 us
     - 0.57 us

Every run, at the corners and the crossings, ends within 0.0002% of its operating point. During the dip IREF fell to 0.023 uA at tt, 0.001 uA at ss_cold and 0.22 uA at ff_hot (``signoff sim signoff/beta_reference.toml dip`` at commit 9ee6410), and the dip bench was not run at the crossings. At ss_cold the loop comes on only once VDD passes 2.66 V, because the lifted side and the cascoded PMOS need most of the supply. The held bench holds VGA, VGN, RS, VGP, VCP, YA, YO and IREF, and the start_up_removed fault (tests/faults/start_up_removed.patch, which leaves MS1 to MS4 out of the schematic and the layout) leaves IREF at zero there at every corner (100% error in the fault run of commit a261472).

Two traps of the benches are worked around in the decks, both seen in ``signoff sim`` runs of the decks before commit bf285fd. The transient benches use Gear integration, because with the trapezoidal rule IREF stayed 1% to 6% away from its operating point for hundreds of microseconds while every node voltage had settled, and the error moved with the time step. The DC benches step the supply and the output with one operating point a step, since a DC sweep in HSPICE mode starts each point cold. One cold operating point settled with RS at 22 kV, where the resistor model's voltage coefficient leaves it almost open, and the full scale read zero. A 1 Tohm shunt on every node (``.options rshunt=1e12``) rules that out, and the sizer's decks carry it too.

.. image:: beta_reference_start_up.png

``build/venv/bin/python doc/beta_reference_plots.py`` draws the plot from the sign-off run of commit a261472, with the fault's held run at ss_cold dashed.

Supply sensitivity
------------------

.. list-table:: Sign-off run of commit a261472, extracted netlists
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - iref_supply: IREF over VDD from 3.0 V to 3.6 V (%)
     - 0.083
     - 0.088
     - 0.092
     - 0.25
   * - fs_supply: full scale of the DAC through the reference and the tree (%)
     - 0.112
     - 0.122
     - 0.116
     - 1
   * - fs_ground: full scale, array ground 10 mV from VSSB (%)
     - 0.0009
     - 0.0009
     - 0.0008
     - 1
   * - fs_compliance: full scale over IOUT 0.8 V to 2.5 V (%)
     - 0.111
     - 0.087
     - 0.131
     - 1

The compliance bench steps IOUT by 0.1 V, where the DAC's own bench steps it by 0.05 V, to halve its cost.

Layout
------

``huesteer reference layout`` draws every device with Magic's generator and the resistor with sky130::sky130_fd_pr__res_high_po_0p35_draw as an eight-segment snake, and places them with klayout.db as the tree's layout does. The snake extracts 3.25 um shorter than its eight segments because of the bends, so each segment is (L + 3.25 um) / 8. The NMOS rows and the resistor, at their left, sit inside a p+ tap ring on VSSB, and the PMOS rows inside an n-well with an n+ ring on VDD. The resistor's left terminal goes straight to the p+ ring and its right one up to the RS track. IREF leaves on met3 at the top edge, and VGA, VGN, VGP, VCP, RS, YA, YO and S are labelled on met2 in the top cell so that the held bench reaches them in a layout fault too. The cell is 43.26 um by 83.59 um (beta_reference.area_um2 = 3,616.1 um², commit a261472), and DRC, LVS and extraction pass.

Cost of the sign-off
--------------------

``signoff run signoff/beta_reference.toml`` ended SIGNOFF PASS on commit a261472 in 113.0 s of wall time and 217.6 s of CPU on two cores (24 ngspice runs, the fault's three and its rebuild and extraction included), beside other sign-off runs of this project on the same machine. With the dip bench, ``make signoff SIGNOFF_RUNS=beta_reference`` on commit 9cbfc63 ended SIGNOFF PASS in 125.5 s of wall time and 238.2 s of CPU (27 ngspice runs). ``make signoff`` on commit 5ddf6a2 started dac6_binary, dac6_unary and beta_reference together on two cores, and all three ended SIGNOFF PASS within 1,543 s of wall time and 3,002 s of CPU. beta_reference took 616 s of wall time and 400 s of CPU beside the DAC blocks. It runs DRC, LVS and extraction of the dac6_unary cells again, which took 22 s of CPU alone (``--only drc,lvs,pex`` of signoff/dac6_unary.toml). The crossings run took 106.3 s of wall time and 181.2 s of CPU.

Open points
-----------

- IREF leaves +-30% at three of the four crossings (signoff/pending, huesteer:crossings:beta_reference), and MPAC keeps only 12 mV above its edge at ss_cold_passives_low. No row of the specification holds the crossings in CI. The crossings study above found no change of resistor, K or MNA that holds them with 5% to spare.
- The start_up_current row measures MS2 alone, through a 0 V source from S to VSSB. Extracted devices are renumbered, so MS1 and MS4 can't be probed there, and their share (gate at VSSB) is held only in the sizer's operating points (under 0.11 nA at the locked corners, the sum of all four).
- The sizer's table prediction runs 3.6% to 6.6% above ngspice at every corner, which we put down to the pair's threshold at V_SB past the fitted range.
- Mismatch is not simulated. The resistor and the lifted diode set IREF alone, and the tree's own spread is held in the DAC blocks with an ideal IREF.
