Beta-multiplier reference
=========================

beta_reference makes the 4 uA IREF of the bias tree on the chip itself, in place of the ideal current of the DAC benches. It is a beta-multiplier loop on nfet_g5v0d10v5 and pfet_g5v0d10v5 with one unsalicided poly resistor (res_generic_po), cascoded where the supply reaches the current, and a start-up circuit that draws only picoamperes once the loop is on. It is signed off as its own block by ``signoff run signoff/beta_reference.toml``, whose benches chain the extracted reference, dac6_unary_tree and dac6_unary with no ideal current anywhere.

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

.. list-table:: Devices, from build/beta_reference/sizing.toml of commit 9d32fcd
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
     - res_generic_po
     - 0.33/1356.2, 34 segments of 39.97
     - RS, VSSB (no body terminal)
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

The locked corners pair the slow process at -40 C with high passives and the fast process at 125 C with low passives. A plain beta multiplier's current goes as 1 / (mu R²), and the fitted mu C_ox of the nfet at L = 2 um falls from 116.0 uA/V² at ss_cold to 58.3 uA/V² at ff_hot, while U_T, the weak-inversion term, rises by 1.71 from -40 C to 125 C. The plan's plain loop with res_xhigh_po gave 1.61 uA at ss_cold and 12.3 uA at ff_hot (architecture note, section Reference). The lifted side puts V_GS,A into V_R, which is largest at ss_cold and smallest at ff_hot, and a resistor that is also largest at ss_cold and smallest at ff_hot cancels the rest.

R1 is res_generic_po, unsalicided n+ poly of 48.2 ohm/sq, drawn 0.33 um wide, the least width of Magic's generator. The kit's card computes its resistance as

    R = rho L / (W - 0.056 um - 4 dCD)

with rho the sheet of the passives corner (42.1, 48.2 and 55.6 ohm/sq low, nominal and high) and dCD the poly CD of the FET parameter file (+5.5 nm at ss, 0 at tt, -5.5 nm at ff). The card's body coefficients, tc1 = 892 ppm/K and tc2 = 0.84 ppm/K², are applied by ngspice. At 0.33 um the CD term raises R by 8.7% at ss and lowers it by 7.4% at ff, so part of R1's spread follows the transistors' process corner and not the passives corner:

.. list-table:: R1 (1356.2 um) by the card, against the sizer's ngspice runs (``huesteer reference size``, commit 9d32fcd)
   :header-rows: 1

   * - Corner
     - rho (ohm/sq)
     - Effective W (um)
     - Temperature factor
     - R1 (kohm)
   * - tt
     - 48.2
     - 0.274
     - 1
     - 238.6
   * - ss_cold
     - 55.6
     - 0.252
     - 0.944
     - 282.5
   * - ff_hot, ff_hot_low
     - 42.1
     - 0.296
     - 1.095
     - 211.3
   * - ss_cold_passives_low
     - 42.1
     - 0.252
     - 0.944
     - 213.9
   * - ff_hot_passives_high, ff_hot_low_passives_high
     - 55.6
     - 0.296
     - 1.095
     - 279.1

R1 spreads by 1.34 between the locked extremes. At the crossings, where the passives run against the transistors, the CD term takes back 8% to 9% of the passives corner, and IREF stays within 2.8 uA to 5.2 uA (section Current over corners and crossings).

That margin rests on the card's CD term alone. Without the term the same loop spreads by 1.991 over the corners and crossings (section Crossings study), past the 1.857 that 4 uA +-30% allows. The res_generic_po card narrows the body as the poly CD grows, while the res_high_po card widens it (W + 2 dCD), although both describe an edge of the same poly layer. Only the sign of res_generic_po's card gives the margin, and a term of the opposite sign would widen the spread beyond 1.991 (not simulated). The kit's card is what sign-off simulates, and it is the model that this cell is signed off against.

The first build used res_xhigh_po, 2 kohm/sq, which needs only 32 um. In ngspice its body shows no temperature change at all (274.4 kohm at ss_cold and 202.8 kohm at ff_hot against 238.6 kohm at tt, exactly its passives corners), though its model card declares tc1 = -2.47e-3/K. That loop was signed off at commit 861eee6 with IREF from 3.715 uA to 4.306 uA at the locked corners and within +-30% at the crossings, but its cancellation leaned on a coefficient that the simulator drops. With the declared one its body would be 24% lower at 125 C than at 27 C. The second build, signed off at commit a261472, used res_high_po at 0.35 um, 238.82 um drawn as an eight-segment snake. Its +0.051%/K is applied, and it measured 255.3 kohm at ss_cold and 223.3 kohm at ff_hot, a spread of 1.14 between the locked extremes. That held the locked corners within -4.0% and +0.7% of 4 uA, but at the crossings IREF reached 5.541 uA (+38.5%) with the passives low at ss, -40 C, and 2.729 uA (-31.8%) with them high at ff, 125 C, and MPAC kept only 12 mV above its edge at ss_cold_passives_low. The present build (commit 9d32fcd) replaces it with res_generic_po, the candidate of the crossings study. The loop, its sizes and the start-up are unchanged, and the resistor kind is an entry of the design input (designs/reference/beta_reference.toml), which the sizer looks up in its table of kinds (RESISTORS in huesteer/reference.py) for the model, width, symbol, generator and snake.

Hand calculation at tt
----------------------

From the fitted tables at tt, at the solution I = 4.236 uA of ``huesteer reference size`` (commit 9d32fcd), with the sizer's own functions vgs, resistor_voltage and square_law_step:

- MNA, 10/4 at 4.236 uA: V_TH = 0.776 V, V_OV = 0.202 V, so V_GA = 0.977 V.
- MNB, 20/2 at 4.236 uA and V_SB = 0.977 V: V_TH = 1.104 V, V_OV = 0.088 V, so V_GN = 2.170 V.
- Each of MN2, 20/2 at 2.118 uA and V_SB = V_R: V_TH = 1.115 V, V_OV = 0.044 V, so V_GS,2 = 1.159 V.
- V_R = 2.170 V - 1.159 V = 1.011 V. The pair's share of it, by the square law with mu C_ox = 85.3 uA/V², is 0.029 V.
- R1, 1356.2 um long and 0.274 um wide in the card, is 4,950 squares of 48.2 ohm, or 238.6 kohm (the sizer's ngspice run of the kit's model gives 238.57 kohm). So I = 1.011 V / 238.6 kohm = 4.236 uA.

ngspice gives 4.027 uA for the same sizes with IREF held at 1.0 V (the sizer's operating point), 4.9% lower, and the sign-off run on the extracted reference into the extracted tree gives 4.028 uA (commit 9d32fcd). The pair and MNB sit at V_SB near 1.0 V, past the fitted 0.6 V of the tables, where the sizer extends the threshold along its last slope. We take the difference to come from there, since 50 mV of V_R is 5% of the current. The sizer first sets R1 to 1429.09 um from the tables, runs ngspice at tt (3.796 uA), and trims R1 once by the ratio of the two currents to 1356.2 um. The extracted snake measures 1356.06 um, since the segments are drawn on a 10 nm grid.

Current over corners and crossings
----------------------------------

.. list-table:: IREF (uA): sizer's tables and ngspice operating point with IREF at 1.0 V (``huesteer reference size``), and sign-off's extracted reference into the extracted tree (``signoff run signoff/beta_reference.toml`` for the locked corners, ``signoff run signoff/crossings_reference.toml --only spec`` for the crossings), all of commit 9d32fcd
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
     - 4.028
   * - ss_cold
     - ss, 3.0 V, -40 C, high
     - 282.5
     - 3.837
     - 3.600
     - 3.600
   * - ff_hot
     - ff, 3.6 V, 125 C, low
     - 211.3
     - 4.256
     - 4.101
     - 4.102
   * - ss_cold_passives_low
     - ss, 3.0 V, -40 C, low
     - 213.9
     - 5.191
     - 4.892
     - 4.892
   * - ff_hot_low
     - ff, 3.0 V, 125 C, low
     - 211.3
     - 4.256
     - 4.098
     - 4.098
   * - ff_hot_passives_high
     - ff, 3.6 V, 125 C, high
     - 279.1
     - 3.063
     - 2.953
     - 2.954
   * - ff_hot_low_passives_high
     - ff, 3.0 V, 125 C, high
     - 279.1
     - 3.063
     - 2.951
     - 2.951

The iref row holds IREF within 2.8 uA to 5.2 uA at every locked corner, 4 uA +-30%, and the crossings run holds the same row at all four crossings. The locked corners and the crossings keep each process at its own temperature, ss at -40 C and ff at 125 C, and cross only the passives and the supply. IREF falls as the temperature rises, and at the locked corners the passives corner of R1 pulls against that fall. With the slow corner's high passives at 125 C, or the fast corner's low passives at -40 C, the two add, IREF leaves 2.8 uA to 5.2 uA, and full scale follows it. IREF spans 2.951 uA to 4.892 uA, a spread of 1.658 against the 1.857 that the bound allows. The nearer bound is the lower one, which IREF clears by 5.4% with the passives high at ff, 125 C and 3.0 V. The upper bound is 6.3% above IREF with the passives low at ss, -40 C. The sizer trims R1 for 4 uA at tt, and the study's direct run, trimmed for 4.045 uA, left 5.9% to both bounds. The tree's mirrors pass the same error on to full scale, which no locked row of the DAC sees, since every full-scale row is relative. ``huesteer reference check-dac`` (commit 9d32fcd), which ``make reference`` runs before it draws the cell, feeds the schematic tree and DAC an ideal IREF at the smallest and the largest of these currents, each at its own corner. With 2.951 uA at ff_hot_low_passives_high full scale came to 46.55 uA and moved 0.116% over IOUT from 0.8 V to 2.5 V, and with 4.892 uA at ss_cold_passives_low to 77.08 uA and 0.082%, against the 1% of fs_compliance.

The least margin of a saturated device in the sizer's operating points is 122 mV (MPA) at ss_cold among the locked corners. At the crossings MPAC keeps 72 mV above its edge at ss_cold_passives_low, where VGN is highest (2.355 V), against 12 mV with res_high_po, which gave 5.54 uA there. Every other saturated device keeps at least 151 mV at every crossing.

Crossings study
---------------

We looked once more for a cell that holds IREF within 2.8 uA to 5.2 uA at the three locked corners and the four crossings together, where 5.2 over 2.8 allows a spread of 1.857. We counted a candidate as reaching the bound only with at least 5% to each bound in every form of the model that it depends on. No candidate did, so the study itself built nothing. The res_generic_po candidate, which meets the bound only in the card's own form, was then built at commit 9d32fcd (section Choice of the resistor). Every figure of this section comes from ``build/venv/bin/python doc/beta_reference_crossings.py`` at commit 8ba50bf, with ngspice on one core.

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
   * - Cell of commit a261472: K = 2, MNA 10/4, res_high_po 238.82 um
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
- res_generic_po passes with 5.9% to each bound, and that margin comes wholly from its process term (+8.7% at ss, -7.4% at ff). The term runs against the res_high_po card and against both diffusion resistors, and without it the spread is 1.991. The present cell is built on it, with that dependency stated in section Choice of the resistor and in the design review.
- A series mix with res_xhigh_po holds the bound both as ngspice runs it and with the card's coefficient, but with 4.6% to the nearer bound at best (K = 16, 0.3 of R1 in res_high_po), and it needs sixteen pair copies. K = 12 with 0.25 of R1 in res_high_po leaves 3.8% with the card tc. res_xhigh_po also brings back false operating points. In working copies of the script (not committed), first with no .nodeset on RS and the joint and then with one placed inside the subcircuit, operating points landed far off the loop, one at tt with VGP and RS near -0.7 V and IREF at 128 uA. With the .nodeset one supply step at ss_cold of the K = 12 card run still landed off, and read 4351% over the supply.
- Taking MNA towards strong inversion lowers its temperature coefficient, but VGN rises with V_GA. With MNA at 4/8 MPAC is 46 mV into triode at ss_cold. At 2/8 MPAC keeps 9 mV at tt, MPA and MPAC leave saturation at ss_cold, and IREF moves 1.2% to 1.7% over the supply at every locked corner.
- A plain cascoded beta multiplier whose weak-inversion pair puts n U_T ln K across a res_generic_nd resistor of about 21 kohm spreads by only 1.383, since the resistor's positive coefficient takes up part of the rise of U_T. It has no MNA and no start-up yet, so it is a new cell rather than a change of this one. Its V_R is about 80 mV, so an offset of the pair, which is not simulated, is a twelve times larger share of the current than in the present cell.

The direct run of the cell of commit a261472 read 0.187% over the supply at ss_cold_passives_low, where the sizer's run of the same cell (``huesteer reference size`` at commit ca8358c) reads 0.099%. Only the .nodeset on RS differs, and the first supply step settled 0.09% low. That deck with ``.options reltol=1e-5`` added, run by ngspice alone, read 5.5418 uA for that step, against 5.5370 uA at the default reltol and 5.5427 uA for the next step. The reference bench sets no reltol either, so the iref_supply row's 0.25% sits within a few reltol of ngspice's default.

Start-up
--------

The loop has a second operating point with no current at all: VGA, VGN and RS at VSSB, VGP and VCP at VDD. In that state MS2's gate (VGN) is at VSSB and its source (VGP) at VDD, so it pulls S up to VGP. S turns on MS1, which lets current from VGP into VGN and so starts both the diodes and the pair, and MS4, which pulls VCP down so that the cascodes MPAC and MPOC conduct. MNF, the only other pull on VCP, waits for VGA. Once the loop runs, MS3 (gated by VGA) holds S at VSSB, and MS2 is off because VGN sits above VGP less a threshold. The start-up then draws only MS2's leakage, 3.3 pA at tt and 18.7 pA at ff_hot (row start_up_current, commit 9d32fcd), and MS1 and MS4 sit with their gates at VSSB.

Four benches start the extracted reference into the extracted tree and one remote bias at every corner, and hold IREF within 2% of its operating point at a stated time:

.. list-table:: Start-up (sign-off run of commit 9d32fcd), IREF within 2% of its operating point from the time given, and VDD then (``build/venv/bin/python doc/beta_reference_plots.py --times`` on that run's waveforms)
   :header-rows: 1

   * - Bench, row
     - Read at
     - tt
     - ss_cold
     - ff_hot
   * - ramp_fast, start_up_fast: VDD from 0 in 10 us, every node at 0 (uic)
     - 40 us
     - 8.9 us, 2.92 V
     - 13.0 us, 3.00 V
     - 6.1 us, 2.21 V
   * - ramp_slow, start_up_slow: VDD from 0 in 1 ms, every node at 0 (uic)
     - 1.05 ms
     - 728 us, 2.40 V
     - 886 us, 2.66 V
     - 614 us, 2.21 V
   * - held, start_up_held: full VDD, the loop's nets held at the zero-current state by .ic without uic
     - 30 us
     - 0.55 us
     - 0.60 us
     - 0.39 us
   * - dip, start_up_dip: VDD down to 1 V from 11 us to 21 us and back by 22 us, from the operating point
     - 62 us
     - 22 us
     - 22 us
     - 22 us

.. list-table:: Start-up at the crossings (``signoff run signoff/crossings_reference.toml --only spec`` of commit 9d32fcd, read by ``doc/beta_reference_plots.py --times build/signoff/crossings_reference``), IREF within 2% from the time given, and VDD then; ss_cold_low is ss_cold
   :header-rows: 1

   * - Bench
     - ss_cold_passives_low
     - ff_hot_low
     - ff_hot_passives_high
     - ff_hot_low_passives_high
   * - ramp_fast
     - 12.8 us, 3.00 V
     - 7.3 us, 2.18 V
     - 6.2 us, 2.23 V
     - 7.2 us, 2.17 V
   * - ramp_slow
     - 888 us, 2.66 V
     - 736 us, 2.21 V
     - 581 us, 2.09 V
     - 697 us, 2.09 V
   * - held
     - 0.46 us
     - 0.42 us
     - 0.51 us
     - 0.53 us

Every run, at the corners and the crossings, ends within 0.0002% of its operating point. During the dip IREF fell to 0.013 uA at tt, -0.008 uA at ss_cold (a charging current) and 0.224 uA at ff_hot (``--times`` on the sign-off run of commit 9d32fcd), and the dip bench was not run at the crossings. At ss_cold the loop comes on only once VDD passes 2.66 V, because the lifted side and the cascoded PMOS need most of the supply. The held bench holds VGA, VGN, RS, VGP, VCP, YA, YO and IREF, and the start_up_removed fault (tests/faults/start_up_removed.patch, which leaves MS1 to MS4 out of the schematic and the layout) leaves IREF under 4 pA there at every corner (99.75% to 100% error in the fault run of commit 9d32fcd).

Two traps of the benches are worked around in the decks, both seen in ``signoff sim`` runs of the decks before commit bf285fd. The transient benches use Gear integration, because with the trapezoidal rule IREF stayed 1% to 6% away from its operating point for hundreds of microseconds while every node voltage had settled, and the error moved with the time step. The DC benches step the supply and the output with one operating point a step, since a DC sweep in HSPICE mode starts each point cold. One cold operating point settled with RS at 22 kV, where the voltage coefficient of the res_high_po model then in use leaves it almost open, and the full scale read zero. A 1 Tohm shunt on every node (``.options rshunt=1e12``) rules that out, and the sizer's decks carry it too.

.. image:: beta_reference_start_up.png

``build/venv/bin/python doc/beta_reference_plots.py`` draws the plot from the sign-off run of commit 9d32fcd, with the fault's held run at ss_cold dashed.

Supply sensitivity
------------------

.. list-table:: Sign-off run of commit 9d32fcd, extracted netlists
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
     - 0.124
     - 0.116
     - 1
   * - fs_ground: full scale, array ground 10 mV from VSSB (%)
     - 0.0009
     - 0.0009
     - 0.0008
     - 1
   * - fs_compliance: full scale over IOUT 0.8 V to 2.5 V (%)
     - 0.111
     - 0.091
     - 0.132
     - 1

The compliance bench steps IOUT by 0.1 V, where the DAC's own bench steps it by 0.05 V, to halve its cost. At the crossings iref_supply reaches 0.101% and fs_supply 0.127%, both with the passives high at ff, 125 C and 3.0 V (crossings run of commit 9d32fcd).

Layout
------

``huesteer reference layout`` draws every device with Magic's generator and the resistor with sky130::sky130_fd_pr__res_generic_po_draw as a 34-segment snake (0.33 um poly at a 0.54 um pitch, 18.19 um by 42.66 um), and places them with klayout.db as the tree's layout does. The snake extracts 2.92 um shorter than its 34 segments because of the bends, so each segment is (L + 2.92 um) / 34. The generator's terminals are single poly contacts, so the met1 over each of them is stretched to enclose its mcon. The NMOS rows and the resistor, at their left, sit inside a p+ tap ring on VSSB, and the PMOS rows inside an n-well with an n+ ring on VDD. The resistor's left terminal goes straight to the p+ ring and its right one up to the RS track. IREF leaves on met3 at the top edge, and VGA, VGN, VGP, VCP, RS, YA, YO and S are labelled on met2 in the top cell so that the held bench reaches them in a layout fault too. The cell is 54.37 um by 83.59 um (beta_reference.area_um2 = 4,544.8 um², commit 9d32fcd), 11.11 um wider than with res_high_po because the snake is wider, and DRC, LVS and extraction pass.

Cost of the sign-off
--------------------

``signoff run signoff/beta_reference.toml`` ended SIGNOFF PASS on commit a261472 in 113.0 s of wall time and 217.6 s of CPU on two cores (24 ngspice runs, the fault's three and its rebuild and extraction included), beside other sign-off runs of this project on the same machine. With the dip bench, ``make signoff SIGNOFF_RUNS=beta_reference`` on commit 9cbfc63 ended SIGNOFF PASS in 125.5 s of wall time and 238.2 s of CPU (27 ngspice runs). ``make signoff`` on commit 5ddf6a2 started dac6_binary, dac6_unary and beta_reference together on two cores, and all three ended SIGNOFF PASS within 1,543 s of wall time and 3,002 s of CPU. beta_reference took 616 s of wall time and 400 s of CPU beside the DAC blocks. It runs DRC, LVS and extraction of the dac6_unary cells again, which took 22 s of CPU alone (``--only drc,lvs,pex`` of signoff/dac6_unary.toml). The crossings run took 106.3 s of wall time and 181.2 s of CPU. With res_generic_po (commit 9d32fcd) the sign-off run ended SIGNOFF PASS in 123.0 s of wall time and 323.7 s of CPU, and the crossings run took 126.8 s of wall time and 269.6 s of CPU, each pinned to three cores beside CI runs of this project. The sign-off run of commit 186f35e, which moved the sizer's crossing notes into a function of their own and changed documents and tests, gave the same figures and ended SIGNOFF PASS in 166.6 s of wall time and 342.9 s of CPU.

Open points
-----------

- IREF holds 4 uA +-30% at the locked corners and the four crossings listed, with 5.4% to the nearer bound, and not where temperature is crossed against the process corner's own passives (section Current over corners and crossings). At those points it holds only through the poly CD term of the res_generic_po card, whose sign is opposite to that of the res_high_po card (section Choice of the resistor). Without the term the spread is 1.991, past the bound. No row of the specification holds the crossings in CI, and the crossings run is run once outside it.
- The start_up_current row measures MS2 alone, through a 0 V source from S to VSSB. Extracted devices are renumbered, so MS1 and MS4 can't be probed there, and their share (gate at VSSB) is held only in the sizer's operating points (under 0.08 nA at the locked corners and 0.55 nA at the crossings, the sum of all four).
- The sizer's table prediction runs 3.7% to 6.6% above ngspice at every corner, which we put down to the pair's threshold at V_SB past the fitted range.
- In the reference bench of the clean-clone CI run of 4f1107e, ngspice printed "Dynamic gmin stepping failed" 8 times at tt and 14 times at ss_cold, where an operating point of the supply sweep fell back to its next homotopy, and none at ff_hot. The same decks with reltol at 1e-5 and 1e-6 (run once outside CI) printed IREF and iref_supply_pct to the same ten digits at all three corners, so the row does not rest on the solver's tolerance there. No check counts these fall-backs in the reference's benches, as ``huesteer budget`` does for the DAC's linearity deck.
- Mismatch is not simulated. The resistor and the lifted diode set IREF alone, and the tree's own spread is held in the DAC blocks with an ideal IREF. The process spread of R1 is taken only at the kit's corners, and its statistical part (sw_rp1 and the poly CD of the Monte Carlo parameters) is not run.
