Bias tree
=========

The bias tree turns the reference current IREF into the two currents that each remote bias site needs: IBN into the M_cs copies of the remote bias and IBC into its VBC diode halves, 2 uA each for the proof block. IREF enters an NMOS diode, NMOS legs copy it into a PMOS diode, and PMOS branches source IBN and IBC to every site. Every mirror is cascoded in the wide-swing form, and each cascode gate has its own reduced-W/L diode on its own feed.

.. list-table:: bias_tree ports (one site)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - in
     - 4 uA reference into the NMOS input diode; the node is the NMOS mirror gate
   * - IBN, IBC
     - out
     - 2 uA each into the remote bias (VBN about 1.05 V to 1.20 V, VBC about 1.50 V to 1.59 V)
   * - VDD
     - supply
     - 3.0 V to 3.6 V, ties the n-well
   * - VSSB
     - supply
     - ground of the bias reference, the only net that taps the substrate

The design input sites sets the number of IBN and IBC pairs, and with more than one site they are named IBN1, IBC1, IBN2 and so on. VSSB is kept apart from the DAC's VSS, so in the benches the remote ground offset is a source between them.

Topology
--------

The tree is built from unit devices. An NMOS unit carries 1 uA (lsb_current) and a PMOS unit 2 uA (IBN), and a ratio is a count of identical instances, never a multiplier.

- Input diode. Four NMOS units under four cascodes. The gates of the units hang on IREF, the drain of the cascodes, so the input is a wide-swing cascoded diode and the units of the input and of the leg see the same V_DS.
- Main leg. Two NMOS units under two cascodes sink 2 uA from the PMOS diode. The input and leg units are interleaved in one row (I L I I L I).
- PMOS diode and branches. One PMOS unit under its cascode, with the unit's gate (VGP) on the cascode's drain. Each site gets one cascoded PMOS branch for IBN and one for IBC.
- VCN feed. An uncascoded NMOS unit on IREF sinks 1 uA from a PMOS diode, and an uncascoded PMOS copy sources 1 uA into the VCN diode (0.42/6.77 nfet).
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
     - 2
     - 2
     - PMOS diode, then 2 uA to each of IBN and IBC at every site
   * - VCN feed
     - 1
     - 1
     - PMOS feed diode, copied once into the VCN diode
   * - VCP feed
     - 1
     - 1
     - VCP diode

VDD therefore carries 2 uA (main leg) + 2 x 1 uA (VCN feed) + 1 uA (VCP feed) + 4 uA for each site, which is 9 uA for one site and 21 uA for four.

.. list-table:: bias_tree devices
   :header-rows: 1

   * - Role
     - Instances (one site)
     - Kind
     - W (um)
     - L (um)
   * - n, NMOS unit
     - MNI1 to MNI4, MNL1, MNL2, MNFN1, MNFP1
     - nfet
     - 1
     - 2.62
   * - nc, NMOS cascode
     - MNIC1 to MNIC4, MNLC1, MNLC2
     - nfet
     - 1
     - 1
   * - nd, VCN diode
     - MNDC
     - nfet
     - 0.42
     - 6.77
   * - p, PMOS unit
     - MPM, MPN1, MPC1, MPFN, MPFC
     - pfet
     - 2
     - 1.94
   * - pc, PMOS cascode
     - MPMC, MPNC1, MPCC1
     - pfet
     - 2
     - 1
   * - pd, VCP diode
     - MPDC
     - pfet
     - 0.42
     - 5.12

Sizing
------

``huesteer size designs/dac6_unary.toml`` sizes the tree after the unit cell and remote bias, from the same fitted tables, and writes it as the [tree] section of sizing.toml. The NMOS unit gets an overdrive of 0.25 V at W = 1 um and the PMOS unit 0.35 V at W = 2 um (tt). Both cascodes have L = 1 um. The two cascode bias diodes are 0.42 um wide. Their first length comes from V_TH,cas(V_SB) + V_OV,cas + V_DS of the unit, and the sizer then runs 16 lengths of each in one deck per corner and keeps the one that puts the units closest to the middle of a 100 mV to 300 mV window above their saturation edge at all three corners.

Before it writes anything, the sizer runs the tree with one remote bias on every site (the unit sizes of sizing.toml, VSS at 0) at tt, ss_cold and ff_hot, each at VDD = 3.0 V and 3.6 V, and sweeps VDD over that range. It fails when any device is less than 50 mV above BSIM's vdsat, when IBN or IBC is more than 2% from 2 uA, or when either moves more than 0.25% over the supply range. The least margin in each group, from that run:

.. list-table:: V_DS - vdsat (mV), least in each group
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
     - 189
     - 533
     - 991
     - 218
     - 576
     - 1356
     - 2.0020
     - 2.0015
   * - tt, 3.6 V
     - 201
     - 522
     - 1585
     - 222
     - 572
     - 1940
     - 2.0032
     - 2.0028
   * - ss_cold, 3.0 V
     - 178
     - 679
     - 956
     - 193
     - 794
     - 1331
     - 2.0013
     - 2.0007
   * - ss_cold, 3.6 V
     - 188
     - 669
     - 1551
     - 197
     - 801
     - 1917
     - 2.0025
     - 2.0021
   * - ff_hot, 3.0 V
     - 211
     - 327
     - 1042
     - 244
     - 277
     - 1375
     - 2.0033
     - 2.0026
   * - ff_hot, 3.6 V
     - 225
     - 312
     - 1637
     - 248
     - 272
     - 1956
     - 2.0044
     - 2.0039

sizing_report.md lists every device with V_DS - vdsat and V_GS - V_TH, where V_TH is BSIM's threshold with body effect. The input cascodes and the main PMOS cascode have the least room at ff_hot, where the low thresholds put IREF and VGP closest to the cascodes' sources. VCN stays between 1.38 V and 1.50 V above VSSB, and VCP between 1.72 V and 1.89 V below VDD, at every corner and supply.

The tree also bounds the supply. Before any simulation the sizer works out, for each corner, what the PMOS branch into IBC needs (VBC of the remote bias, the PMOS unit's edge plus 200 mV, the cascode's edge plus 50 mV), what the PMOS diode over the cascoded NMOS leg needs, and what each feed needs. The largest is 2.307 V (PMOS branch at ff_hot) for the proof block, and a design whose supply.min is below it is refused with that bound, and nothing is written. A design whose iref is not a whole number of lsb_current units is refused too.

Start-up
--------

The design review found that a tree whose NMOS cascode bias diode is fed from a PMOS branch can hold a zero-current state (finding 8). That PMOS branch mirrors the PMOS diode, which is fed through the cascoded NMOS leg, which needs the same cascode bias. Every DC bench starts such a tree, so it would pass sign-off and could still stay off at power-up.

Both cascode bias diodes are therefore fed by uncascoded NMOS units whose gates hang on IREF. IREF pulls its node up whenever the input cascodes are off, which turns both feeds on, so VCN and VCP are set before any cascoded leg conducts. No cascode gate depends on itself.

The ramp bench (benches/tree_ramp.sp) starts with every node at 0 (``uic``) and ramps VDD from 0 to the corner supply in 10 us. IREF is fed from the ramping VDD. It gives its 4 uA once VDD is 0.2 V above the IREF node and falls linearly to zero below that, as the drain of a PMOS mirror would, so the reference cannot hold the tree's input up before the supply is there. The bench prints IBN and IBC 10 us after the ramp, the error of each against its 2 uA, and the larger error (ramp_error_pct, row tree_startup).

tests/test_tree.py runs the bench at ss_cold on a hand-written tree whose VCN diode is fed from a copy of the main PMOS diode. That tree gives IBN = 2 uA within 2% at its operating point, but 10 us after the ramp its IBN is 7.4 pA and its IBC 7.5 pA. The test asks for IBN under 1 uA and an error over 50%.

Extracted benches
-----------------

``signoff sim signoff/dac6_unary.toml tree`` and ``signoff sim signoff/dac6_unary.toml tree_ramp`` run the two benches on the extracted bias_tree and remote_bias (capacitance only) at the three corners, with IREF ideal (fed from the ramping VDD in the ramp bench). The ramp rows below come from the run of commit 0920d89. benches/tree.sp holds VSSB at 0 and drives the remote bias's VSS from a separate source. It prints IBN and IBC at the corner supply, their change over VDD from 3.0 V to 3.6 V, their change with VSS at -10 mV, 0 and +10 mV, and I(VDD) next to the 9 uA hand sum of the branch currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row, limit
   * - IBN (uA)
     - 2.0027
     - 2.0013
     - 2.0044
     - tree_ibn, 1.96 to 2.04
   * - IBC (uA)
     - 2.0022
     - 2.0007
     - 2.0039
     - tree_ibc, 1.96 to 2.04
   * - IBN change over VDD (%)
     - 0.056
     - 0.061
     - 0.052
     - tree_ibn_supply, 0.25
   * - IBC change over VDD (%)
     - 0.065
     - 0.070
     - 0.064
     - tree_ibc_supply, 0.25
   * - IBN change over the ground offset (%)
     - 0.0010
     - 0.0012
     - 0.0009
     - tree_ibn_ground, 0.25
   * - IBC change over the ground offset (%)
     - 0.0013
     - 0.0017
     - 0.0011
     - tree_ibc_ground, 0.25
   * - I(VDD) (uA)
     - 9.225
     - 9.195
     - 9.260
     - 
   * - I(VDD) against the 9 uA hand sum (%)
     - +2.50
     - +2.17
     - +2.89
     - tree_supply_current, -5 to +5
   * - IBN 10 us after the ramp (uA)
     - 2.0027
     - 2.0013
     - 2.0044
     - 
   * - IBC 10 us after the ramp (uA)
     - 2.0022
     - 2.0007
     - 2.0039
     - 
   * - Larger error of the two against 2 uA (%)
     - 0.133
     - 0.066
     - 0.220
     - tree_startup, 2

The supply current is 2% to 3% over the hand sum because the two feed units and the PMOS feed copy are not cascoded and run at a larger V_DS than the input diode. ``python3 doc/bias_tree_plots.py`` draws the plot below from the same runs.

.. image:: bias_tree.png

Layout
------

``huesteer layout`` draws bias_tree after the unit cell and the array from the [tree] section of sizing.toml, with Magic's device generator for the devices and klayout.db for the rest. The cell is 49.97 um by 44.99 um (2,248 um²). The NMOS units and the NMOS cascodes form two rows inside a p+ tap ring tied to VSSB. The PMOS units and PMOS cascodes form two rows in one n-well, inside an n+ tap ring tied to VDD. A row holds at most eight devices and wraps beyond that.

A tap strip crosses each ring between every pair of rows. Without it, the four-site tree (four PMOS rows) breaks Magic's latch-up rule, which wants every p-diffusion within 15 um of an n-tap (LU.3).

Every device drops its gate and source to met2 tracks below its row and raises its drain to a track above it, so each net has its own track in each channel and no riser crosses a strip. Nets with more than one track, and the ports, join their tracks with met3 trunks right of the rings, and the port trunks run to the top edge. VSSB and VDD tracks land on the met1 of their ring. IREF, IBN and IBC are labelled on their met3 trunks, VSSB on the p+ ring and VDD on the n+ ring.

We ran ``signoff run`` on a configuration that lists bias_tree and remote_bias alone, with the specification's corners, the two tree benches and the nine tree rows, reading the same build (5 s). Every check passed, and the spec rows gave the figures above. The whole ``signoff run signoff/dac6_unary.toml`` was not run for this note.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - 24 devices and 5 ports match, port order as configured
   * - pex
     - 267.5 fF of wiring capacitance

The same run with ``--only drc,lvs,pex`` on a four-site tree with the sizes of tests/cases/tree_four_sites.toml (60.77 um by 69.57 um, 36 devices, 11 ports) is clean too.

Tests
-----

tests/test_tree.py runs in about 37 s on two ngspice processes (``HUESTEER_JOBS=2 python3 -m pytest tests/test_tree.py``). It netlists the tree of a sized proof block with xschem and runs benches/tree.sp on it at the three corners, as a second simulation of the sizer's figures: every device is at least 50 mV above its edge at ss_cold and 3.0 V, IBN and IBC move less than 0.25% over the supply at every corner and agree with the sizer's sweep within 2%, and I(VDD) lies within 5% of the hand sum. The headroom equation for the IBC branch is held to the simulated cascode margin at ss_cold within 30 mV. The test also sizes a tree for four sites, holds the supply bound 5 mV either side, and checks that a load whose VBC is 2.75 V is refused under 3.0 V with nothing written. The layout tests check the labels and that each guard ring is closed around its own devices, for one site and for four.
