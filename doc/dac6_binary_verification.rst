Verification of dac6_binary
===========================

dac6_binary is signed off with the same benches as dac6_unary, in benches/dac6_binary, on its own cells (dac6_binary, dac6_binary_unit, dac6_binary_remote and dac6_binary_tree). Each bench instantiates the extracted tree and the extracted array together, with VSSB as the bench's ground, VSS as a separate source and IREF (4 uA) as an ideal current from VDD. The outputs are held at 1.65 V by ideal sources unless a bench sweeps them. The configuration is signoff/dac6_binary.toml, which includes the locked limits of the block and adds the project's own rows as for dac6_unary, and a stretch row for the glitch at the major carry.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - supply, ground, compliance
     - every B[k] high, as for dac6_unary
     - fs_ua, fs_change_pct, idd_ua, idd_error_pct; up_pct, down_pct
   * - linearity
     - one DC sweep of a code source, B[k] driven from bit k of the code, 64 codes, paused after each code to print the Newton iterations
     - dnl_lsb, inl_lsb (endpoint line), unit_error_pct (the unit of bit 0, code 1 minus code 0), fs_ua (code 63)
   * - settling
     - every B[k] from 0 to VDD in 0.2 ns and back 1 us later, then code 31, and the major carry from 31 to 32 and back
     - rise_ns, fall_ns, settle_ns, the bias kicks, rise_area_lsb_ns, fall_area_lsb_ns, carry_up_ns, carry_down_ns, glitch_up_lsb, glitch_down_lsb, glitch_peak_lsb, glitch_up_lsb_ns, glitch_down_lsb_ns, glitch_area_lsb_ns
   * - unit
     - one dac6_binary_unit on its remote bias, from ideal IBN (26 uA) and IBC (2 uA)
     - iout_ua, steered_ua, fs_change_pct
   * - tree, tree_ramp
     - dac6_binary_tree feeding one remote bias
     - ibn_ua, ibc_ua, supply and ground changes, supply_error_pct, ramp_error_pct

The currents typed into the benches come from the sizing of the block. The remote bias holds 26 unit stacks, so IBN is 26 uA and IBC 2 uA. The tree draws 37 uA by hand (6 uA main leg, 1 uA twice for the VCN feed, 1 uA VCP feed, 26 uA IBN and 2 uA IBC), so the supply bench expects 41 uA with IREF. The benches were first written for the matching pick of 10 copies (IBN 10 uA, 21 uA in the tree), and the runs of commits 7660651 and 15b8b21 below are of that design. tests/test_benches_binary.py holds each of these figures, and the tree rows of the configuration, against a copy of the sizing in tests/cases/binary_sizing.toml, and that copy against the sizing of the build.

Linearity
---------

The linearity deck is written by ``python3 benches/write_benches.py dac6_binary`` and keeps the structure of the dac6_unary deck: the seeds on the tree's nets, the paused sweep and its Newton counts, and no other analysis. Each B[k] is a behavioural source of floor((code + 0.5) / 2^k) - 2 floor((code + 0.5) / 2^(k + 1)) times VDD. The sweep stops only on whole codes, so floor() is read only halfway between its steps, and ngspice 45 takes the expression in HSPICE mode. The measurement is checked on ideal stand-ins whose bits sink known currents, including one with every bit off by its own amount and one with 2^k uA per bit, which must read back the code at every point.

unit_error_pct is the unit of bit 0, the only input that turns on exactly one unit. A unit of bit 5 at half its current gives a DNL of 1 - 0.5 x 63 / 62.5 = 0.496 LSB at code 32, which is the step that the halved_unit fault moves.

Major carry
-----------

The settling deck drives B[4:0] and B[5] from two sources. After the full-scale step it sets code 31 for 300 ns, then swaps both sources with the same 0.2 ns edge (B[4:0] fall while B[5] rises) and swaps them back 300 ns later. After each carry edge the deck reads IOUT against its mean over the last 100 ns of that phase, in LSB of the full-scale step (one 63rd of the full-scale swing on IOUT). The peak of the deviation is glitch_up_lsb or glitch_down_lsb, and its integral over the 200 ns after the edge is glitch_up_lsb_ns or glitch_down_lsb_ns. glitch_area_lsb_ns, the figure of the stretch row carry_glitch, is the larger magnitude of the two areas. The carry must settle to 0.5 LSB within 150 ns (carry_up_ns, carry_down_ns) or the deck fails, which also fails a run cut short, where ngspice's avg, max and integ read 0. A carry that never leaves the 0.5 LSB band fails in the same way. rise_area_lsb_ns and fall_area_lsb_ns are the same area on IOUT over the 300 ns after the full-scale edges.

On stand-ins the measurement gives the hand figures of one and two poles, picks the larger peak and area in both orders, counts in LSB of the full-scale step, and fails when a carry settles late.

On the schematic most of the area comes within the 0.2 ns edge, as a spike of about 400 LSB at tt, which we take to be the charge that the switches' gate capacitance couples into IOUT (a unit cell alone on ideal bias currents gave -1.0 LSB ns when turned on and +1.3 LSB ns when turned off). Against an ideal steering at the start of the edge, a unit that leaves IOUT in the array gives about +1.5 LSB ns and a unit that arrives about -1.0 LSB ns (the full-scale areas over 63). The carry moves 31 units one way and 32 the other, so the areas nearly cancel. A second estimate of the carry's area is therefore the full-scale areas of the same run scaled to the units that move, (31 fall + 32 rise) / 63 for the upward carry and (32 fall + 31 rise) / 63 for the downward one. tests/test_benches_binary.py runs the settling deck on the schematic netlists of the build at tt and holds both carry areas within 10% of that estimate. Reading the wrong edge of the carry moves the estimate by 10% to 19%, and a factor of 2 in either area shows at once.

On the extracted netlists this estimate does not hold. There the full-scale edges kick VBC by 126 mV to 147 mV, and the recovery of the bias lines dominates their areas (rise_area_lsb_ns +32.0 and fall_area_lsb_ns +102.2 at tt), while the carry, which moves 31 units one way and 32 the other, hardly moves the bias lines. The estimate then gives 66.6 LSB ns for the upward carry against 18.2 LSB ns measured. The check is therefore made on the schematic only, where the bias lines move by 4 mV (VBN) and 60 mV (VBC) and recover within a nanosecond. On the extracted netlists the glitch is held instead against the same deck at half the time step. ``huesteer step-check build/signoff/dac6_binary/spec/settling/tt --figures rise_ns,fall_ns,settle_ns,kick_vbn_mv,kick_vbc_mv,glitch_up_lsb,glitch_down_lsb,glitch_up_lsb_ns,glitch_down_lsb_ns`` on the run below (commit 15b8b21, 320 s of CPU) moved the areas from 18.21 to 17.83 LSB ns (2.1%) and from 22.26 to 21.80 LSB ns (2.1%), the peaks by 0.4% and 1.3%, and the settling and kick figures by under 0.6%. The two areas differ by 20%, so a swapped edge would show there too. carry_up_ns and carry_down_ns, which settle within ten time steps, moved by 26% and 22% and are not held. On the schematic the same halving moved the areas by 1.7% and 9.0%, because the switching spikes there last only a few tenths of a nanosecond.

Since commit e478d2a the deck sets ``trtol=0.01`` against ngspice's default of 7 and lets the step grow to 1 ns away from the edges (``tran 0.1n 3000n 0 1n``), as the segmented deck does. The truncation error then sets the step at the edges. The tt deck of the clean-clone run of e478d2a took 23 s alone on one core, against 150 s for the deck of eb6bba4 at the fixed 0.1 ns step. step-check on that run moved the carry areas from 19.43 to 19.43 LSB ns (0.02%) and from 22.87 to 22.88 LSB ns (0.06%), the peaks by 0.73% and 0.15%, and the settling and kick figures by at most 0.06%. The areas at the fixed step (19.84 and 23.08 LSB ns in the run of eb6bba4) had been 2% above those of its run at half the step, and the new ones lie within 1% of the latter. The schematic run of the tests now uses the deck's own steps too.

Results
-------

``signoff run signoff/dac6_binary.toml --only spec -v`` on the build of commit 7660651 (``make all BLOCKS=dac6_binary``, two cores, 622 s) passed every row of the locked limits and every project row. The only failure was the pending row of the block's specification rows, which had nothing left to hold and was then removed. The dnl and inl rows are mean + 3 sigma over 30 fixed-seed mismatch samples at each corner, and full_scale_spread gives mean - 3 sigma and mean + 3 sigma of code 63 over the same samples.

.. list-table:: Extracted netlists, commit 7660651
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dnl (LSB)
     - 0.5
     - 0.246
     - 0.293
     - 0.203
   * - inl (LSB)
     - 1
     - 0.164
     - 0.196
     - 0.135
   * - full_scale_spread (uA), project row
     - 59.85 to 66.15
     - 61.36 to 64.62
     - 61.05 to 64.87
     - 61.66 to 64.40
   * - unit_mismatch (%), stretch, sigma at tt
     -
     - 1.75
     -
     -
   * - settling (ns), stretch
     -
     - 199.4
     - 199.3
     - 73.4
   * - bias_kick (mV), project stretch row
     -
     - 137.6
     - 126.4
     - 147.2
   * - carry_glitch (LSB ns), project stretch row
     -
     - 22.3
     - 10.6
     - 37.0

The full-scale and tree rows hold with as much room as for dac6_unary (worst fs_supply 0.032%, fs_ground 0.0005%, fs_compliance 0.103%, full_scale 63.03 uA to 63.09 uA, static_current 0.56%, tree_ibn 10.004 uA to 10.011 uA, tree_supply_current 0.65%, tree_startup 0.11%). ``huesteer budget build/signoff/dac6_binary`` counted 114 ngspice runs and a worst code of 19 Newton iterations (ff_hot_sample_16, code 8).

With 10 copies the settling of the full-scale step missed the 50 ns aim of dac6_unary by a factor of four at tt and ss_cold, on the falling edge, because the bias nodes recovered more slowly from the same kick (bias_kick 137 mV at tt). The block now keeps 26 copies and settles in 36 ns at tt, 32 ns at ss_cold and 41 ns at ff_hot (Results in the dac6_binary notes, commit 7976106). The carry itself settles to 0.5 LSB in under 1 ns at every corner (carry_up_ns and carry_down_ns 0.89 ns to 0.93 ns).

On the schematic netlists (``signoff sim signoff/dac6_binary.toml linearity supply ground compliance settling unit tree tree_ramp --schematic`` at the same commit's decks), the glitch areas were 13.8 and 15.2 LSB ns at tt, 2.8 and 4.6 at ss_cold and 24.0 and 27.5 at ff_hot (upward and downward carry). The estimate from the full-scale edges gave 12.8 and 15.3 at tt, 2.4 and 4.1 at ss_cold and 24.7 and 28.2 at ff_hot. The schematic's linearity codes took up to 24 Newton iterations at ss_cold (ss_cold_sample_1, codes 8, 24, 40 and 56), one under the limit, against 19 on the extracted netlists.

.. list-table:: CPU seconds of one ngspice run of each bench at tt, extracted netlists of commit 7660651, the run's own deck and cells.spice run again alone on one core (user time)
   :header-rows: 1

   * - Bench
     - CPU (s)
     - Runs in a sign-off
   * - linearity, nominal
     - 6.7
     - 3
   * - linearity, one mismatch sample (tt_sample_1)
     - 8.4
     - 90
   * - settling
     - 151.8
     - 3
   * - compliance
     - 27.3
     - 3
   * - supply
     - 8.9
     - 3
   * - ground
     - 4.3
     - 3
   * - tree
     - 3.1
     - 3
   * - tree_ramp
     - 0.6
     - 3
   * - unit
     - 0.4
     - 3

The settling deck runs 3 us against the 2.1 us of dac6_unary, for the two carry phases and the phase at code 31 before them. On the schematic netlists at tt it took 66.6 s of CPU against 53.0 s for the dac6_unary deck (``signoff sim signoff/dac6_unary.toml settling --corner tt --schematic``).
