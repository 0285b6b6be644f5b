Bias tree
=========

The bias tree turns the reference current IREF into the two currents that each remote bias site needs: IBN into the N copies of M_cs in the remote bias, N unit currents, and IBC into its two VBC diode halves, two unit currents. The proof block is built with N = 26, so IBN is 26 uA and IBC 2 uA. IREF enters an NMOS diode, NMOS legs copy it into a PMOS diode, and PMOS branches source IBN and IBC to every site. Every mirror is cascoded in the wide-swing form, and each cascode gate has its own reduced-W/L diode on its own feed.

Every cell is named by its block. The cells of dac6_unary were named unit_cell, dummy_unit, remote_bias, remote_half and bias_tree until commit 42ef7a5, so the runs before it name them that way, and this note uses the new names throughout.

.. list-table:: dac6_unary_tree ports (one site)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - in
     - 4 uA reference into the NMOS input diode; the node is the NMOS mirror gate
   * - IBN, IBC
     - out
     - N uA and 2 uA into the remote bias (VBN about 1.05 V to 1.20 V, VBC about 1.50 V to 1.59 V)
   * - VDD
     - supply
     - 3.0 V to 3.6 V, ties the n-well
   * - VSSB
     - supply
     - ground of the bias reference, the only net that taps the substrate

The design input sites sets the number of IBN and IBC pairs, and with more than one site they are named IBN1, IBC1, IBN2 and so on. VSSB is kept apart from the DAC's VSS, so in the benches the remote ground offset is a source between them.

Topology
--------

The tree is built from unit devices. An NMOS unit carries 1 uA (lsb_current) and a PMOS unit 2 uA (IBC), and a ratio is a count of identical instances, never a multiplier. Each unit has its own cascode.

- Input diode. Four NMOS units under four cascodes. The gates of the units hang on IREF, the drain of the cascodes, so the input is a wide-swing cascoded diode and the units of the input and of the leg see the same V_DS.
- Main leg. Two NMOS units for each PMOS diode unit, eight for the proof block, sink 8 uA from the PMOS diode. The input and leg units are interleaved in one row.
- PMOS diode and branches. Four PMOS units under their cascodes, with the units' gate (VGP) on the cascodes' drain. Each site gets N/2 cascoded PMOS units for IBN and one for IBC.
- VCN feed. An uncascoded NMOS unit on IREF sinks 1 uA from a PMOS diode, and an uncascoded PMOS copy sources 1 uA into the VCN diode (0.42/6.91 nfet).
- VCP feed. An uncascoded NMOS unit on IREF sinks 1 uA from the VCP diode (0.42/5.12 pfet).

All NMOS bodies are on VSSB and all PMOS bodies on VDD.

.. list-table:: IREF split (proof block)
   :header-rows: 1

   * - Copy of the IREF diode
     - NMOS units
     - Current (uA)
     - Goes to
   * - input diode
     - 4
     - 4
     - IREF
   * - main leg
     - 8
     - 8
     - PMOS diode of four units, then N uA to IBN and 2 uA to IBC at every site
   * - VCN feed
     - 1
     - 1
     - PMOS feed diode, copied once into the VCN diode
   * - VCP feed
     - 1
     - 1
     - VCP diode

VDD therefore carries 8 uA (main leg) + 2 x 1 uA (VCN feed) + 1 uA (VCP feed) + (N + 2) uA for each site, which is 39 uA for one site with N = 26.

.. list-table:: dac6_unary_tree devices
   :header-rows: 1

   * - Role
     - Instances (one site)
     - Kind
     - W (um)
     - L (um)
   * - n, NMOS unit
     - MNI1 to MNI4, MNL1 to MNL8, MNFN1, MNFP1
     - nfet
     - 5.1
     - 12.89
   * - nc, NMOS cascode
     - MNIC1 to MNIC4, MNLC1 to MNLC8
     - nfet
     - 1
     - 1
   * - nd, VCN diode
     - MNDC
     - nfet
     - 0.42
     - 6.91
   * - p, PMOS unit
     - MPM_1 to MPM_4, MPN1, MPC1
     - pfet
     - 8.45
     - 7.16
   * - pc, PMOS cascode
     - MPMC_1 to MPMC_4, MPNC1, MPCC1
     - pfet
     - 2
     - 1
   * - pf, PMOS feed
     - MPFN, MPFC
     - pfet
     - 2
     - 1.94
   * - pd, VCP diode
     - MPDC
     - pfet
     - 0.42
     - 5.12

Sizing
------

``huesteer size designs/dac6_unary.toml`` sizes the tree after the unit cell and remote bias, from the same fitted tables, and writes it as the [tree] section of sizing.toml. The NMOS unit keeps an overdrive of 0.25 V and the PMOS unit 0.35 V (tt). Their W is grown for matching, with L following from the overdrive at each W, up to the longest fitted length of 16 um (see Full-scale spread below). The PMOS feed pair keeps the smallest PMOS unit, 2/1.94 um, because its match does not reach IBN. Both cascodes have L = 1 um. The two cascode bias diodes are 0.42 um wide. Their first length comes from V_TH,cas(V_SB) + V_OV,cas + V_DS of the unit, and the sizer then runs 16 lengths of each in one deck per corner and keeps the one that puts the units closest to the middle of a 100 mV to 300 mV window above their saturation edge at all three corners.

Before it writes anything, the sizer runs the tree with one remote bias on every site (the unit sizes of sizing.toml, VSS at 0) at tt, ss_cold and ff_hot, each at VDD = 3.0 V and 3.6 V, and sweeps VDD over that range. It fails when any device is less than 50 mV above BSIM's vdsat, when IBN or IBC is more than 2% from its design value, or when either moves more than 0.25% over the supply range. The same run prints gm/I_D of the first NMOS unit, the first PMOS unit and the first remote M_cs at each corner supply, for the spread prediction. The least margin in each group, from that run:

.. list-table:: V_DS - vdsat (mV), least in each group, sizing of the CI run of commit 5e71560
   :header-rows: 1

   * - Corner, VDD
     - NMOS units
     - NMOS cascodes
     - NMOS feeds
     - PMOS units
     - PMOS cascodes
     - PMOS feed
     - IBN (uA)
     - IBC (uA)
   * - tt, 3.0 V
     - 182
     - 514
     - 1076
     - 163
     - 679
     - 1367
     - 26.014
     - 2.0008
   * - tt, 3.6 V
     - 192
     - 504
     - 1676
     - 163
     - 679
     - 1954
     - 26.022
     - 2.0015
   * - ss_cold, 3.0 V
     - 177
     - 647
     - 1034
     - 149
     - 853
     - 1341
     - 26.009
     - 2.0004
   * - ss_cold, 3.6 V
     - 185
     - 639
     - 1634
     - 149
     - 888
     - 1930
     - 26.018
     - 2.0012
   * - ff_hot, 3.0 V
     - 198
     - 321
     - 1137
     - 174
     - 409
     - 1386
     - 26.022
     - 2.0014
   * - ff_hot, 3.6 V
     - 210
     - 308
     - 1737
     - 175
     - 409
     - 1969
     - 26.028
     - 2.0019

sizing_report.md lists every device with V_DS - vdsat and V_GS - V_TH, where V_TH is BSIM's threshold with body effect. The input cascodes and the main PMOS cascode have the least room at ff_hot, where the low thresholds put IREF and VGP closest to the cascodes' sources. VCN stays between 1.37 V and 1.50 V above VSSB, and VCP between 1.71 V and 1.81 V below VDD, at every corner and supply. The PMOS units sit 149 mV to 175 mV above their edge, below the middle of their window, because the 13 units of the IBN branch and the four of the diode share one VCP diode length.

The tree also bounds the supply. Before any simulation the sizer works out, for each corner, what the PMOS branch into IBC needs (VBC of the remote bias, the PMOS unit's edge plus 200 mV, the cascode's edge plus 50 mV), what the PMOS diode over the cascoded NMOS leg needs, and what each feed needs. The largest is 2.316 V (PMOS branch at ff_hot) for the proof block, and a design whose supply.min is below it is refused with that bound, and nothing is written. A design whose iref is not a whole number of lsb_current units is refused too.

Full-scale spread
-----------------

No relative row sees the tree's mismatch, because it moves every unit together. With an ideal IREF, full scale is 63 unit currents, each a copy of IBN / N through M_cs, and IBN is IREF copied through the NMOS split and the PMOS mirror. Each stage adds its own relative error, so the sizer predicts

  sigma_FS^2 = sigma_n^2 (1/4 + 1/M) + sigma_p^2 (1/D + 1/B) + sigma_u^2 (1/N + 1/63)

where M is the number of main leg units, D the PMOS diode units, B = N/2 the PMOS units on IBN, and sigma_n, sigma_p and sigma_u the relative current sigma of one NMOS unit, one PMOS unit and one M_cs. One device has sigma = gm/I_D x A_VT / sqrt(2 W L), with A_VT per pair from the fit. The kit draws no beta mismatch, so the fitted NMOS A_beta (negative) counts as zero, and the PMOS one (+0.022 um) is kept. The cascodes, the cascode bias diodes and IBC move full scale only through V_DS and are left out.

The sizer first picks N, D and the two unit sizes with gm/I_D from the tables (V_DS = 1.65 V) and 0.5% of mean error allowed for. N runs over the even numbers up to 32 and D from 1 to 4. The NMOS and PMOS units grow in steps of 50 nm of W, each with the L that keeps its overdrive, and for every N and D the choice of least gate area with abs(mean) + 3 sigma_FS at most 4% at tt, ss_cold and ff_hot is kept. The gate area counts the tree's units and cascodes and the N remote copies of M_cs and M_cas. Of the choices within 10% of the least area, the one of least current wins. After the operating points it predicts again, with gm/I_D of each device at its own V_DS and the simulated mean error of IBN and of one unit at the corner supply, and writes both the tree as built and the free pick into [tree.spread] of sizing.toml and into sizing_report.md.

For the proof block the pick is N = 26 and D = 4, with NMOS units of 6.25/15.78 um and PMOS units of 10.15/8.54 um (3,104 um² of gate area, 34 uA in the main leg and IBN). The sizer aims at 3.5% rather than at the row's 5%, so that the spread of a sigma over 30 samples (13%) and the prediction's own error stay inside the row. M_cs enters as its two 0.42 um fingers together (0.84/4.27 um), because they sit side by side and carry one unit current between them.

.. list-table:: Predicted full-scale sigma (%), gm/I_D from the operating points, sizing of designs/dac6_unary.toml at commit 5e71560
   :header-rows: 1

   * - Corner
     - NMOS split
     - PMOS mirror
     - Remote copies
     - sigma_FS
     - abs(mean) + 3 sigma
   * - tt
     - 0.41
     - 0.47
     - 0.56
     - 0.84
     - 2.63
   * - ss_cold
     - 0.51
     - 0.53
     - 0.62
     - 0.96
     - 2.95
   * - ff_hot
     - 0.33
     - 0.42
     - 0.48
     - 0.72
     - 2.31

By hand at tt, with the gm/I_D that the sizer printed (8.01, 6.20 and 5.44 1/V):

- NMOS unit: 8.01 x 11.8 mV um / sqrt(2 x 6.25 x 15.78 um²) = 0.67%, and with sqrt(1/4 + 1/8) the split gives 0.41%.
- PMOS unit: 6.20 x 17.15 mV um / sqrt(2 x 10.15 x 8.54 um²) = 0.81%, or 0.83% with the beta term (0.0223 / sqrt(2 x 86.7) = 0.17%). With sqrt(1/4 + 1/13) the mirror gives 0.47%.
- M_cs: 5.44 x 11.8 mV um / sqrt(2 x 0.84 x 4.27 um²) = 2.40%, and with sqrt(1/26 + 1/63) the remote copies give 0.56%.
- Together sqrt(0.41² + 0.47² + 0.56²) = 0.84%, as the sizer writes.

``huesteer check-spread --monte-carlo tt`` is the second simulation. It runs the tree of sizing.toml on the schematic in tt_mm, 25 trees to a deck and 8 decks with seeds from 5113, where each tree feeds its own N remote copies and 63 M_cs whose drains follow V_DS of the first copy. Every instance draws its own threshold shift, so the 200 trees are independent samples. It passes when the measured sigma lies within 3 standard errors of a sigma over 200 samples (15%) of the prediction. With ``--pick`` it runs the same tree with the picked N.

The deck also holds the mean of the 200 full-scale currents to 63 unit currents within 5%. A first version of it drew one finger of each unit's M_cs and gave 31.5 uA, which the ratio of sigmas alone did not show.

.. list-table:: Full-scale sigma (%), prediction against our own Monte Carlo (sizing of commit 5e71560, ``huesteer check-spread --monte-carlo CORNER`` at commit 0327524)
   :header-rows: 1

   * - Corner
     - N
     - Predicted
     - Monte Carlo, 200 trees
     - Mean (uA)
     - Ratio
   * - tt
     - 26
     - 0.839
     - 0.783
     - 63.03
     - 0.93
   * - ss_cold
     - 26
     - 0.963
     - 0.897
     - 63.01
     - 0.93

``huesteer check-spread`` (``make signoff-study``) reads code 63 of every linearity sample from sign-off's run folders (linearity_iout.txt in build/signoff/dac6_unary/spec/linearity/CORNER_sample_K) and compares its sigma at each corner with the prediction for the tree as built. A sigma over 30 samples has a standard error of 1/sqrt(58) = 13%, so the check allows 3 standard errors, 39%, either way. It fails on a missing sample, a sweep that is not 64 codes in order, an unreadable value or a prediction missing from sizing.toml. In the CI run of commit 5e71560 (``make signoff-study``) it gave:

.. list-table:: Full scale over 30 linearity samples
   :header-rows: 1

   * - Corner
     - Mean (uA)
     - sigma (%)
     - Predicted (%)
     - Ratio
     - Mean - 3 sigma (uA)
     - Mean + 3 sigma (uA)
   * - tt
     - 63.11
     - 0.737
     - 0.839
     - 0.88
     - 61.71
     - 64.50
   * - ss_cold
     - 63.09
     - 0.851
     - 0.963
     - 0.88
     - 61.48
     - 64.70
   * - ff_hot
     - 63.13
     - 0.629
     - 0.717
     - 0.88
     - 61.94
     - 64.32

The first tree (single 2/1.94 um PMOS units, a 4:2 NMOS split, N = 2) spread by sigma 5.62%, 6.50% and 4.81% in the CI run of commit 87a1988, against 6.83%, 7.70% and 5.97% from the same equation with table gm/I_D, a ratio of 0.82. The prediction is high by 12% against these samples and by 7% against our own Monte Carlo of 200 trees, both inside their bounds. The full_scale_spread row holds at every corner, with 1.6 uA to spare at the low end at ss_cold.

Start-up
--------

The design review found that a tree whose NMOS cascode bias diode is fed from a PMOS branch can hold a zero-current state (finding 8). That PMOS branch mirrors the PMOS diode, which is fed through the cascoded NMOS leg, which needs the same cascode bias. Every DC bench starts such a tree, so it would pass sign-off and could still stay off at power-up.

Both cascode bias diodes are therefore fed by uncascoded NMOS units whose gates hang on IREF. IREF pulls its node up whenever the input cascodes are off, which turns both feeds on, so VCN and VCP are set before any cascoded leg conducts. No cascode gate depends on itself.

The ramp bench (benches/tree_ramp.sp) starts with every node at 0 (``uic``) and ramps VDD from 0 to the corner supply in 10 us. IREF is fed from the ramping VDD. It gives its 4 uA once VDD is 0.2 V above the IREF node and falls linearly to zero below that, as the drain of a PMOS mirror would, so the reference cannot hold the tree's input up before the supply is there. The bench prints IBN and IBC 10 us after the ramp, the error of each against its design value (26 uA and 2 uA), and the larger error (ramp_error_pct, row tree_startup).

tests/test_tree.py runs the bench at ss_cold on a hand-written tree whose VCN diode is fed from a copy of the main PMOS diode. That tree, sized for two remote copies, gives IBN = 2 uA within 2% at its operating point, but 10 us after the ramp its IBN is 7.4 pA and its IBC 7.5 pA. The test asks for IBN under 1 uA and an error over 50%.

Extracted benches
-----------------

The tree and tree_ramp benches run on the extracted dac6_unary_tree and dac6_unary_remote (capacitance only) at the three corners, with IREF ideal (fed from the ramping VDD in the ramp bench). benches/tree.sp holds VSSB at 0 and drives the remote bias's VSS from a separate source. It prints IBN and IBC at the corner supply, their change over VDD from 3.0 V to 3.6 V, their change with VSS at -10 mV, 0 and +10 mV, and I(VDD) next to the hand sum of the branch currents. The figures below are from the CI run of commit 5e71560.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row, limit
   * - IBN (uA)
     - 26.018
     - 26.009
     - 26.028
     - tree_ibn, 25.48 to 26.52
   * - IBC (uA)
     - 2.0012
     - 2.0004
     - 2.0019
     - tree_ibc, 1.96 to 2.04
   * - IBN change over VDD (%)
     - 0.028
     - 0.032
     - 0.023
     - tree_ibn_supply, 0.25
   * - IBC change over VDD (%)
     - 0.033
     - 0.036
     - 0.028
     - tree_ibc_supply, 0.25
   * - IBN change over the ground offset (%)
     - 0.0005
     - 0.0007
     - 0.0003
     - tree_ibn_ground, 0.25
   * - IBC change over the ground offset (%)
     - 0.0005
     - 0.0008
     - 0.0004
     - tree_ibc_ground, 0.25
   * - I(VDD) (uA)
     - 39.108
     - 39.075
     - 39.154
     - 
   * - I(VDD) against the 39 uA hand sum (%)
     - +0.28
     - +0.19
     - +0.39
     - tree_supply_current, -5 to +5
   * - IBN 10 us after the ramp (uA)
     - 26.018
     - 26.009
     - 26.028
     - 
   * - IBC 10 us after the ramp (uA)
     - 2.0012
     - 2.0004
     - 2.0019
     - 
   * - Larger error of the two (%)
     - 0.071
     - 0.036
     - 0.107
     - tree_startup, 2

The supply current is under 0.4% over the hand sum. The two feed units and the PMOS feed copy are not cascoded and run at a larger V_DS than the input diode, but they carry only 3 uA of the tree's 39 uA. ``python3 doc/bias_tree_plots.py`` draws the plot below from the runs of the first tree and was not run again for this one.

.. image:: bias_tree.png

Layout
------

``huesteer layout`` draws dac6_unary_tree after the unit cell and the array from the [tree] section of sizing.toml, with Magic's device generator for the devices and klayout.db for the rest. The cell is 155.25 um by 122.10 um (18,956 um², bias_tree.area_um2, as the cell was then named, in the CI run of commit 5e71560, against 2,248 um² for the first tree). The NMOS units and the NMOS cascodes form four rows inside a p+ tap ring tied to VSSB. The PMOS units and PMOS cascodes form three rows in one n-well, inside an n+ tap ring tied to VDD. A row holds at most eight devices and wraps beyond that.

A tap strip crosses each ring between every pair of rows. Without it, the four-site tree (four PMOS rows) breaks Magic's latch-up rule, which wants every p-diffusion within 15 um of an n-tap (LU.3).

Every device drops its gate and source to met2 tracks below its row and raises its drain to a track above it, so each net has its own track in each channel and no riser crosses a strip. Nets with more than one track, and the ports, join their tracks with met3 trunks right of the rings, and the port trunks run to the top edge. VSSB and VDD tracks land on the met1 of their ring. IREF, IBN and IBC are labelled on their met3 trunks, VSSB on the p+ ring and VDD on the n+ ring.

The CI run of commit 5e71560 passed drc, lvs and pex for all four cells.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation
   * - lvs
     - 66 devices and 5 ports match, port order as configured

For the first tree the same checks with ``--only drc,lvs,pex`` were clean on a four-site tree with the sizes of tests/cases/tree_four_sites.toml (60.77 um by 69.57 um, 36 devices, 11 ports). They were not run again after the tree grew.

Tests
-----

tests/test_tree.py (``HUESTEER_JOBS=2 python3 -m pytest tests/test_tree.py``) netlists the tree of a sized proof block with xschem and runs benches/tree.sp on it at the three corners, as a second simulation of the sizer's figures: every device is at least 50 mV above its edge at ss_cold and 3.0 V, IBN and IBC move less than 0.25% over the supply at every corner and agree with the sizer's sweep within 2%, and I(VDD) lies within 5% of the hand sum. The headroom equation for the IBC branch is held to the simulated cascode margin at ss_cold within 30 mV, after the difference of the PMOS unit's simulated margin from the middle of its window. The test also sizes a tree for four sites, holds the supply bound 5 mV either side, and checks that a load whose VBC is 2.75 V is refused under 3.0 V with nothing written. The layout tests check the labels and that each guard ring is closed around its own devices, for one site and for four. tests/test_fullscale.py holds the spread equation and the pick to figures worked by hand on flat gm/I_D tables, and tests/test_check_spread.py the own check on run folders written by the test, just inside and past its bound.
