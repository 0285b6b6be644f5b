Verification of dac6_unary
==========================

Every bench instantiates the extracted dac6_unary_tree and the extracted dac6_unary together. The tree's ground VSSB is the bench's ground, the array's ground VSS is a separate source, and IREF (4 uA) is an ideal current from VDD in the benches only. The outputs are held at 1.65 V by ideal sources unless a bench sweeps them.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - supply
     - all T high, VDD swept from 3.0 V to 3.6 V
     - fs_ua, fs_change_pct, idd_ua, idd_error_pct
   * - ground
     - all T high, VSS at -10 mV, 0 and +10 mV from VSSB
     - up_pct, down_pct, fs_change_pct (the larger side)
   * - compliance
     - all T high, IOUT swept from 0.8 V to 2.5 V
     - fs_change_pct against the current at 1.65 V
   * - settling
     - every T steps from 0 to VDD in 0.2 ns and back 1 us later
     - rise_ns (IOUT), fall_ns (IOUTB), settle_ns (the larger), kick_vbn_mv, kick_vbc_mv, bias_kick_mv (the larger)
   * - linearity
     - one DC sweep of a code source drives T[k] through smooth sources, 64 codes, paused after each code to print the Newton iterations
     - dnl_lsb, inl_lsb (endpoint line), unit_error_pct (code 32 minus 31), fs_ua (code 63)

The linearity deck solves one operating point before its sweep and sets nodesets on every net of the tree from it (alterparam, then reset). Sign-off runs ngspice in HSPICE mode, which solves each point of a DC sweep from a cold start rather than from the previous point. From that start Newton does not converge on the tree: a leg's cascode cut off in one iteration leaves the node under it held only by its unit's output conductance, the next step is tens of volts, and the device limiting folds it back into a cycle. Without the seeds every code fell back to gmin stepping and a sample took 25 s to 40 s; with them each code converges in 13 to 16 iterations, a sample takes about 5 s at each corner, and the 64 currents agree with the unseeded sweep to 3e-9.

The supply, ground and compliance decks of the three DAC blocks seed the same nodesets from one operating point before their sweeps (since the commit after 6c6e11f; design review, row 58). Before, every point of their sweeps fell back to gmin stepping: the compliance deck of dac6_binary took 77 s alone at tt, 12,565 Newton iterations for 35 points, and 6.7 s (394 iterations) with the seeds. ``signoff sim`` of the three benches of each block on the build of 6c6e11f, with the seeded decks, gave the same fs_compliance, full_scale and static_current as the sign-off run of that commit to five digits at every corner, fs_supply within 0.5% and fs_ground within 5.7%. fs_ground is about 5e-4% to 9e-4% against a limit of 1%, and the change is under 3e-7 of full scale.

The cost of a sign-off run is held by counts, since its wall time moved by a factor of two between runs of the same decks on this machine. ``huesteer budget build/signoff/dac6_unary``, called by ``make signoff-study``, prints the number of ngspice runs in the sign-off run folder and reads the Newton iterations of every code of every linearity run from ngspice's own count. The deck sets a breakpoint after each code but the last (``stop after``), prints the running total of iterations (``rusage totiter``) before the sweep and at every pause, and resumes. Every code must converge in at most 25 iterations, and no gmin or source stepping may be noted after the first count. A log with other than 65 counts, a count that does not grow, or an unreadable line fails the check. Stepping of the seed operating point, which comes before the first count, is allowed. .ci/run prints the run count, CPU seconds and wall time of each block's ``signoff run`` (from /usr/bin/time).

The pauses leave the sweep itself unchanged. On the deck of ss_cold_sample_1 from the run of commit d72e5cc, run alone in HSPICE mode, the sweep with pauses gave the same 64 currents as the plain sweep (difference 0) and took 14.6 s of CPU against 16.4 s, both while the sign-off run shared the two cores. The codes took 13 to 16 iterations. A first version ran one DC analysis a code, which gives the same counts but took 35.1 s of CPU on the same deck. We take the extra time to be the temperature set-up that ngspice repeats at every analysis, for each device with its own mismatch. The first pause prints "doAnalyses: Too many iterations without convergence" in place of "pause requested". We take it to be the message left from the seed operating point, which falls back to gmin stepping, because code 0 took 13 iterations there as in a separate analysis of that code, and a code that had failed its Newton loop would show at least 50 (ngspice's itl2). The log of that run with pauses, and the title line of its deck, are kept as the case tests/cases/budget_run of tests/test_budget.py.

The measurements in the decks (DNL and INL from the sweep, the change percentages, the settling time of each edge, the bias kick, the supply current against the hand sum) are checked in tests/test_benches.py on ideal stand-ins whose figures are known by hand, including unequal values in both orders where a bench picks the larger side. The settling deck must fail on a stand-in whose edge settles late in its phase, whose IOUTB carries nothing, or which has no bias nets.

Results
-------

The release was signed off by the clean-clone CI run of commit 5e71560 (``CI=true HOME=$(mktemp -d) bash .ci/run`` in a fresh clone, eight cores shared with other work), which ended SIGNOFF PASS: lock, drc, lvs, pex, spec 21 of 21 and faults 5 of 5. The figures before the changes of the first-release review come from the same command on commit 87a1988, whose design is that of the signed-off first release (5374d1a). The dnl and inl rows are mean + 3 sigma over 30 fixed-seed mismatch samples at each corner, dnl_nominal is the largest |DNL| without mismatch, and full_scale_spread gives mean - 3 sigma and mean + 3 sigma of code 63 over the same samples.

.. list-table:: After, commit 5e71560
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dnl (LSB)
     - 0.5
     - 0.101
     - 0.113
     - 0.089
   * - inl (LSB)
     - 1
     - 0.313
     - 0.348
     - 0.274
   * - dnl_nominal (LSB), project row
     - 0.1
     - 2e-10
     - 2e-10
     - 2e-10
   * - full_scale_spread (uA), project row
     - 59.85 to 66.15
     - 61.71 to 64.50
     - 61.48 to 64.70
     - 61.94 to 64.32
   * - unit_mismatch (%), stretch, sigma at tt
     - 
     - 2.36
     - 
     - 
   * - fs_supply (%)
     - 1
     - 0.029
     - 0.034
     - 0.024
   * - fs_ground (%)
     - 1
     - 0.0008
     - 0.0009
     - 0.0007
   * - fs_compliance (%)
     - 1
     - 0.110
     - 0.086
     - 0.130
   * - full_scale (uA), project row
     - 61.74 to 64.26
     - 63.07
     - 63.04
     - 63.10
   * - static_current (% from the hand sum), project row
     - -5 to 5
     - 0.25
     - 0.17
     - 0.37
   * - settling (ns), stretch
     - 
     - 19.6
     - 17.9
     - 22.0
   * - bias_kick (mV), project stretch row
     - 
     - 108.8
     - 102.9
     - 115.1

.. list-table:: Before, commit 87a1988
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dnl (LSB)
     - 0.5
     - 0.096
     - 0.114
     - 0.079
   * - inl (LSB)
     - 1
     - 0.331
     - 0.393
     - 0.274
   * - full scale, mean - 3 sigma to mean + 3 sigma (uA), no row then
     - 
     - 52.10 to 73.25
     - 50.35 to 74.77
     - 53.74 to 71.86
   * - unit_mismatch (%), stretch, sigma at tt
     - 
     - 2.57
     - 
     - 
   * - fs_supply (%)
     - 1
     - 0.056
     - 0.062
     - 0.052
   * - fs_ground (%)
     - 1
     - 0.0011
     - 0.0011
     - 0.0010
   * - fs_compliance (%)
     - 1
     - 0.111
     - 0.079
     - 0.142
   * - full_scale (uA), project row
     - 61.74 to 64.26
     - 63.11
     - 63.06
     - 63.17
   * - settling (ns), stretch, first bench
     - 
     - 283
     - 241
     - 389

The before spread of full scale was computed from code 63 of linearity_iout.txt in the 30 run folders of each corner of that run, with the same statistic as the row. The supply current at full scale is the 4 uA of IREF plus the tree's 39 uA by hand (8 uA main leg, 3 uA of feeds, 26 uA of IBN and 2 uA of IBC), against 4 uA plus 9 uA before. The array itself draws nothing static, so a dummy whose PMOS conducted would show as tens of uA.

.. list-table:: Areas (signoff's CELL.area_um2, um²)
   :header-rows: 1

   * - Cell
     - Before, commit 87a1988
     - After, commit 5e71560
   * - dac6_unary
     - 15,346
     - 16,853
   * - dac6_unary_tree
     - 2,248
     - 18,956
   * - dac6_unary_remote
     - 150
     - 1,800
   * - dac6_unary_unit
     - 100
     - 109

The tree grew eightfold because its mirror units were scaled up for matching (6.25/15.78 um NMOS and 10.15/8.54 um PMOS units, against 1/2.62 um and 2/1.94 um). It is now larger than the DAC it feeds. The sizer's pick trades its area against the number of remote copies, and 26 copies (34 uA in the main leg and IBN) was the least current within 10% of the least gate area, as the bias tree note describes.

.. image:: dac6_unary_linearity.png

.. image:: dac6_unary_supply.png

.. image:: dac6_unary_compliance.png

``python3 doc/dac6_unary_benches.py`` draws these plots from the run folders of a sign-off run. The plots in the repository were drawn from the run folders of the CI run of 5e71560.

Unit sigma
----------

The sizer predicts the unit sigma at tt from the fitted A_VT with gm/I_D of M_cs from the DC tables at V_DS = 1.65 V (2.56%, ``huesteer predict``). In the unit, M_cs sits under its cascode at about 0.46 V, and each 0.42 um finger runs below the table's gm/I_D. ``huesteer check-sigma`` therefore predicts the unit sigma at every corner with gm/I_D of one finger read from a nominal operating point of one unit cell on its remote bias at that corner. A negative A_beta intercept counts as zero, because the kit draws no beta mismatch for these devices. The prediction is held against three measurements:

* Our own Monte Carlo of the schematic at tt: four tt_mm decks (seeds 1301 to 1304), each with its own remote bias and 314 unit cells, 1,256 units in all. The sigma is pooled about each deck's own mean, because each deck's remote copies move all of its units together, and its standard error is 2.0%. It must lie within 15% of the prediction.
* Sign-off's unit_mismatch figure (sigma over 30 samples at tt) against the same step through the block's grouping in the sizer's numpy Monte Carlo, within a factor of 1.5. The step is code 32 minus 31 for the unary block and code 1 minus code 0, the single unit of B[0], for a binary or segmented one.
* The unit sigma pooled over all 63 code steps of every linearity sample of the sign-off run, at every corner of the dnl row (30 samples, 1,890 steps a corner, a standard error of 1.6%). It must lie within 10% of that corner's prediction.

Each step of a sample is divided by the sample's endpoint LSB, (I(63) - I(0)) / 63, which is the mean of its 63 steps. The errors of a sample then sum to zero, so each sample gives up one degree of freedom and the pooled variance is divided by 30 x 62. This makes it the sigma of one unit's current relative to the mean unit of the same array. The remote copies, the tree and any current at code 0 move every unit of a sample together, so they cancel in the steps. A missing, truncated or unreadable run folder fails the check, and so does a missing report or figure.

In a binary or segmented block most code steps switch several groups at once, so for such a block the check estimates the unit sigma from the current of each input group instead. The group currents of a sample follow from its 64 code currents. The current of B[k] is code 2^k minus code 0, and that of a thermometer segment T[j] is the code that first turns it on minus the code with the same other inputs on (code 8(j + 1) minus code 8j in the 3 + 3 block). The sample's mean unit is the sum of its group currents over 63. A group of w units should carry w mean units, and its error in mean units, divided by sqrt(w), has the unit sigma for every w. These errors are pooled over the samples of each corner of the block's own dnl row. Each sample again gives up one degree of freedom, so 30 samples give 180 group currents and 150 degrees of freedom for binary, and 300 and 270 for 3 + 3 segmented. The pooled sigma must lie within three standard errors of the prediction, 3 / sqrt(2 x 150) = 17.3% for binary and 12.9% for 3 + 3 segmented, and the check derives the bound from its own count. The unary block keeps its 63 steps a sample and the 10% bound. On the sign-off run of dac6_binary with 10 remote copies (commit 7660651), ``huesteer check-sigma --folder`` gave pooled group sigmas of 1.427%, 1.701% and 1.177% at tt, ss_cold and ff_hot against 1.418%, 1.702% and 1.148% predicted (ratios 1.007, 0.999 and 1.025, bound 17.3%).

With ``--folder`` the check also works out sign-off's own statistic of the largest |DNL| and |INL| at each corner from the code currents of the samples and holds it within a factor of 1.5 of the prediction through the block's grouping at that corner's unit sigma. On the same run of dac6_binary the ratios were 0.85 to 0.87 for DNL and 0.91 to 0.94 for INL.

``huesteer check-sigma --sizing build/dac6_unary/sizing.toml --report build/signoff/dac6_unary/report.json --folder build/signoff/dac6_unary/spec/linearity`` at commit f066f48, on the build of commit 5e71560 and its ``signoff run signoff/dac6_unary.toml --only spec -v`` on the extracted netlists, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - V_DS of M_cs (V)
     - 0.457
     - 0.410
     - 0.533
   * - gm/I_D of one finger (1/V)
     - 5.445
     - 6.085
     - 4.685
   * - gm/I_D from the tables at 1.65 V (1/V)
     - 5.814
     - 6.948
     - 4.722
   * - predicted unit sigma (%)
     - 2.399
     - 2.681
     - 2.064
   * - pooled unit sigma of sign-off's samples (%)
     - 2.447
     - 2.715
     - 2.141
   * - ratio (limits 0.90 to 1.10)
     - 1.020
     - 1.013
     - 1.037

The own Monte Carlo measured 2.387% against 2.399% (ratio 0.995), and sign-off's unit_mismatch was 2.356% against 2.358% (ratio 0.999). All pass, and ff_hot is the worst corner. The table prediction of the first release (gm/I_D at 1.65 V, the nfet's intercept added as a positive term) gives 2.60%, 3.10% and 2.13% at the three corners, 0.94, 0.88 and 1.00 of the pooled sigma of the same run, so ss_cold would have failed the 10% bound.

The linearity samples of that run use seeds 1 to 30 at every corner, so the three corners see the same draws and their pooled sigmas move together. The own Monte Carlo takes 22 s of the 33 s of the whole check on two cores (the single deck of 400 units took 14 s for the whole check). A single deck of 1,251 units took 131 s, which is why the units are split into four decks.

Settling
--------

The settling bench holds code 63 for 1 us and code 0 for 1 us. Each edge is read on the output that carries the current after it, the rising edge on IOUT and the falling edge on IOUTB. The final value is that output's mean current over the last 200 ns of the phase, and one LSB is its swing over 63. The settled point is the last time the output is 0.5 LSB away from its final value. It must lie in the first half of the phase or the deck fails, so the final value is always read at least 300 ns after it. The deck integrates with Gear's method, because under trapezoidal integration I(Vout) alternates from one time point to the next after the edge and the figure moved with the time step.

The bench also prints the peak move of VBN (net ibn) and VBC (net ibc) from their values just before each edge. kick_vbn_mv and kick_vbc_mv take the larger edge of each line, and bias_kick_mv, the figure of the project's stretch row bias_kick, takes the larger line.

.. list-table:: Settling and kick before (this bench on the extracted netlists of 87a1988, ``signoff sim signoff/dac6_unary.toml settling`` at commit 0920d89) and after (the CI run of 5e71560)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - rise_ns on IOUT, before
     - 273.9
     - 223.6
     - 336.7
   * - rise_ns on IOUT, after
     - 18.9
     - 17.2
     - 21.3
   * - fall_ns on IOUTB, before
     - 297.2
     - 245.2
     - 361.7
   * - fall_ns on IOUTB, after
     - 19.6
     - 17.9
     - 22.0
   * - kick_vbn_mv, before
     - 145.4
     - 134.3
     - 155.1
   * - kick_vbn_mv, after
     - 22.9
     - 21.8
     - 23.9
   * - kick_vbc_mv, before
     - 314.9
     - 289.7
     - 336.8
   * - kick_vbc_mv, after
     - 108.8
     - 102.9
     - 115.1

The first bench, in the sign-off run of commit 5374d1a, read both edges on IOUT with trapezoidal integration and 500 ns phases, and gave 283 ns at tt, 241 ns at ss_cold and 389 ns at ff_hot. Its falling edge measured nothing, because IOUT carries no current at code 0, and at ff_hot its final-value window began 11 ns after the settled point.

The slow settling came from the bias lines, not from the units' tail nodes. The T tracks in met3 crossed the met2 VBN and VBC rails of every row below their own, so a full-scale step coupled charge onto both lines. The tt deck of the before run, run again with its waveforms written out, shows VBN rising from 1.134 V to 1.264 V at the end of the rising edge and VBC from 1.541 V to 1.820 V, and the falling edge pulling them down to 0.989 V and 1.227 V. Every M_cs gate moves with VBN, so IOUTB was at 28 uA 2 ns after the falling edge, 35 LSB low, while the tail nodes were within 6.5 mV of their final value. Two changes mend it. The T tracks now run on met4 over grounded met3 plates, which cut the extracted coupling from the switching nets to IBN from 29.0 fF to 5.5 fF and to IBC from 32.4 fF to 19.2 fF (``huesteer coupling`` on the pex netlists of 87a1988 and of the run of 5e71560). The 26 remote copies of M_cs that the full-scale spread needs give VBN thirteen times the conductance of the two copies before, so the line recovers that much faster. The settling aim of 50 ns is met at every corner. VBC still kicks by about 110 mV, mostly through the coupling left inside the unit cell, which stands in signoff/pending as huesteer:bias_coupling.

``huesteer step-check build/signoff/dac6_unary/spec/settling/tt`` (in ``make signoff-study``) runs the tt deck of the sign-off run again with its time step halved to 0.05 ns (and, since commit 5e690bd, its largest step halved from 1 ns to 0.5 ns) and holds rise_ns, fall_ns, settle_ns and both kicks within 5% of the sign-off figures. It fails on a deck without exactly one tran line, a missing figure or a missing run file. On the run folder of the CI run of 5e71560 it gave rise_ns 18.91 ns against 18.91 ns, fall_ns 19.63 ns against 19.63 ns, kick_vbn_mv 22.9 against 23.3 (1.8%) and kick_vbc_mv 108.8 against 111.2 (2.2%), in 4.3 minutes. On the before design the same halving moved rise_ns at tt from 273.864 ns to 273.867 ns and left fall_ns at 297.23 ns (run once, outside CI). tests/test_benches.py also runs the pair on the schematic netlists of the build at tt, in about 90 s on two cores. With the deck's earlier step control, fall_ns and settle_ns moved by 2.6% (0.77 ns to 0.75 ns) there, but rise_ns, which settles in 0.6 ns without wiring capacitance, moved by 13% (0.636 ns to 0.556 ns), six time steps after the edge, and that case was listed as an expected failure. Since the deck runs Gear integration with trtol 0.01, rise_ns moves from 0.515 ns to 0.507 ns (1.6%) and fall_ns and settle_ns stay at 0.84 ns (schematic netlists of the build of ca8358c, run once outside pytest with the test's two decks), so the case passes and is no longer listed.

Planted faults
--------------

Signoff's faults check plants each fault in a copy of the project, rebuilds it and holds it against the row it must fail. All five were caught in the run of 5e71560, in 36 s for the faults check, against 551 s in the run of 87a1988, when halved_unit was held against the 90 samples of dnl.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure in the fault copy
   * - gate_voltage_tree
     - fs_ground
     - 4.77% to 6.24% over the corners, 6.24% at ss_cold (limit 1%)
   * - halved_unit
     - dnl_nominal
     - 0.494 LSB at tt, ss_cold and ff_hot (limit 0.1)
   * - lost_centroid
     - huesteer check-layout
     - code 3: on-set centroid off the array centre
   * - missing_dummy
     - huesteer check-layout
     - no unit or dummy beside three units
   * - missing_guard_ring
     - huesteer check-layout
     - p+ tap ring open

Corner crossings
----------------

The supply, ground, compliance, tree, unit and linearity benches also ran once, outside CI, at the crossings the specification's ranges allow, with ``signoff run signoff/crossings.toml --only spec -v`` on the build of commit 5e71560 (two cores). Every row holds, with about the same room as at the locked corners. The worst crossing for dnl, inl and the low end of full scale is ff at 3.6 V and -40 C, which is not one of the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - fs_supply (%)
     - fs_ground (%)
     - fs_compliance (%)
     - full scale (uA)
     - IBN over VDD (%)
   * - ss, 3.0 V, -40 C, passives high
     - 0.034
     - 0.0009
     - 0.086
     - 63.04
     - 0.032
   * - ff, 3.0 V, 125 C, passives low
     - 0.024
     - 0.0008
     - 0.114
     - 63.09
     - 0.023
   * - ff, 3.6 V, 125 C, passives high
     - 0.024
     - 0.0007
     - 0.130
     - 63.10
     - 0.023
   * - ss, 3.0 V, -40 C, passives low
     - 0.034
     - 0.0009
     - 0.086
     - 63.04
     - 0.032
   * - ss, 3.0 V, 125 C, passives high
     - 0.021
     - 0.0007
     - 0.130
     - 63.05
     - 0.020
   * - ff, 3.6 V, -40 C, passives low
     - 0.039
     - 0.0010
     - 0.132
     - 63.10
     - 0.039

The linearity bench ran at the same crossings with 30 fixed-seed mismatch samples each:

.. list-table::
   :header-rows: 1

   * - Crossing
     - dnl, mean + 3 sigma (LSB)
     - inl, mean + 3 sigma (LSB)
     - full scale, mean - 3 sigma to mean + 3 sigma (uA)
   * - ss, 3.0 V, -40 C, passives high
     - 0.113
     - 0.348
     - 61.48 to 64.70
   * - ff, 3.0 V, 125 C, passives low
     - 0.089
     - 0.274
     - 61.93 to 64.31
   * - ff, 3.6 V, 125 C, passives high
     - 0.089
     - 0.274
     - 61.94 to 64.32
   * - ss, 3.0 V, -40 C, passives low
     - 0.113
     - 0.348
     - 61.48 to 64.70
   * - ss, 3.0 V, 125 C, passives high
     - 0.078
     - 0.242
     - 61.96 to 64.21
   * - ff, 3.6 V, -40 C, passives low
     - 0.128
     - 0.396
     - 61.43 to 64.85

The same crossings on the first release (commit 5374d1a) gave dnl up to 0.116 LSB and inl up to 0.400 LSB, at the same ff, 3.6 V, -40 C crossing.

Clean-clone run
---------------

The release was run by .ci/run (``make``, then ``make test``) from two clean clones of commit d2298f4 with CI=true and an empty HOME, started together, one pinned to six cores and one to two. In both, pytest gave 689 passed and 1 expected failure, and sign-off ended SIGNOFF PASS with 120 ngspice runs in the sign-off run and a worst linearity code of 16 Newton iterations (ss_cold, code 1). The six-core run took 983 s in all, its sign-off run 282 s of wall time and 1,318 s of CPU. The two-core run took 1,575 s in all, its sign-off run 650 s of wall time and 1,242 s of CPU. Both fit the 60 minutes of the CI budget.

The first clean-clone run, of commit d72e5cc on two cores, ran ``make`` and ``make test`` by hand:

.. code-block:: sh

   git clone -q /work/wt/setup /tmp/fresh && cd /tmp/fresh
   HOME=$(mktemp -d) HUESTEER_JOBS=2 taskset -c 0-1 make
   HOME=... HUESTEER_JOBS=2 taskset -c 0-1 make test

The machine's python3 (3.11.7) has an editable install of the project and its packages from earlier CI runs, so it proves nothing by itself. ``make`` made build/venv from it without the system site-packages and installed the packages there. Afterwards the venv's sys.path held only /tmp/fresh/build/venv/lib/python3.11/site-packages. The clone had a link to the shared folder beside it, for the lock check.

.. list-table::
   :header-rows: 1

   * - Step
     - Result
     - Wall time
   * - ``make`` (venv, sizing, schematics, layouts)
     - exit 0
     - 9 min
   * - pytest
     - 565 passed, 1 expected failure
     - 14 min
   * - ``signoff run signoff/dac6_unary.toml -v``
     - SIGNOFF PASS, faults 5 of 5 in 149 s
     - 27.6 min (2737 s of CPU)
   * - ``huesteer budget``
     - 120 ngspice runs, 93 linearity runs, worst code 16 Newton iterations (ss_cold, code 1)
     -
   * - ``make test`` in all
     - exit 0
     - 42 min

The faults check planted each fault in a copy of the project under /var/tmp, where the three layout faults ran ``build/venv/bin/python -m huesteer check-layout`` from the copied venv and were caught. The linearity deck of that commit ran one DC analysis a code, which took the spec check to 1508 s. The deck with pauses came in later (commit 034f5d2), and was run in its own sign-off run given below, not in a whole clean-clone ``make test``.

The deck with pauses was signed off by ``signoff run signoff/dac6_unary.toml --only spec -v`` in a second clean clone, of commit 7e89d9d, with the build of the first copied in (SIGNOFF PARTIAL, spec 21 of 21 items passed in 866 s, the first 8 min of it sharing the cores with the first run). Every figure of report.json agreed with the clean-clone run, dnl 0.113 LSB and inl 0.348 LSB at the worst corner, and dnl_nominal moved from 1.8e-10 to 1.7e-10 LSB. Each linearity sample took 6 s to 8 s from its deck to the end of its log, two at a time, against 20 s to 50 s in the first run, whose deck ran one analysis a code and which shared the cores with other runs for part of its time. ``huesteer budget`` on that run gave 114 ngspice runs and a worst code of 16 Newton iterations (ss_cold, code 1).

``signoff run signoff/dac6_unary.toml --only faults -v`` in the same clone of commit 7e89d9d caught all five faults (faults 5 of 5 in 1165 s, most of it the clean spec run that comes first), the three layout faults from the venv copied with the build.

Three blocks on two cores
-------------------------

With dac6_binary and dac6_segmented, ``make test`` signs off three DAC blocks, and CI must still end within 60 minutes on two cores. Each run below is .ci/run on a clean clone of main with CI=true and an empty HOME, pinned with taskset, while other work ran on the remaining cores of the machine. .ci/run prints each block's ngspice run count and the CPU and wall seconds of its sign-off run.

.. list-table::
   :header-rows: 1

   * - Commit, cores
     - Blocks
     - pytest
     - Sign-off runs, CPU seconds each
     - Result, CI wall time
   * - eb6bba4, 2
     - unary, binary
     - 907 passed, 7 expected failures
     - 1,219 and 1,669 s, wall 1,236 and 1,505 s
     - green, 2,610 s
   * - eb6bba4, 6
     - unary, binary
     - 907 passed, 7 expected failures
     - 1,232 and 1,687 s
     - green, 1,753 s
   * - 3ebf44c, 2 (KLU)
     - unary, binary
     - 907 passed, 7 expected failures, 549 s
     - 854 and 1,437 s, both SIGNOFF PASS
     - failed in the study: 537 linearity codes fell back to gmin stepping (design review, row 41)
   * - e478d2a, 2
     - all three
     - 958 passed, 7 expected failures, 546 s
     - 1,266, 1,287 and 1,314 s (unary, binary, segmented), all SIGNOFF PASS, wall 1,919 to 1,947 s
     - failed in the study: the blocks' step-checks shared a work folder (design review, row 44)
   * - 9d8a775, 2
     - all three
     - 987 passed, 1 expected failure, 487 s
     - 1,232, 1,227 and 1,269 s, all SIGNOFF PASS, wall 1,856 to 1,873 s
     - green, 2,783 s
   * - 81e61d4, 2
     - all three and beta_reference, with LEF views
     - 1077 passed, 1 expected failure, 480 s
     - 1,301, 1,292, 1,335 and 401 s (unary, binary, segmented, reference), all SIGNOFF PASS, wall 827 to 2,175 s
     - green, 3,059 s
   * - 6b2bef2, 6
     - all three and beta_reference, with LEF views
     - 1077 passed, 1 expected failure
     - 1,334, 1,339, 1,380 and 407 s, all SIGNOFF PASS
     - green, 1,244 s
   * - 6035587, 2
     - all three and beta_reference, with LEF views
     - 1077 passed, 1 expected failure
     - 1,211, 1,206, 1,248 and 372 s, all SIGNOFF PASS, wall 768 to 2,023 s
     - green, 2,939 s
   * - 6c6e11f, 2, the other cores nearly idle
     - all three and beta_reference, with LEF views and datasheets
     - 1158 passed, 1 expected failure, 649 s
     - 2,070, 2,047, 2,176 and 492 s, all SIGNOFF PASS, wall 1,016 to 3,396 s
     - green, 4,723 s, past the 60 minutes
   * - a39a694, 2, the other cores nearly idle
     - all three and beta_reference, with LEF views and datasheets
     - 1159 passed, 1 expected failure, 602 s
     - 1,312, 1,313, 1,344 and 385 s, all SIGNOFF PASS, wall 796 to 2,181 s
     - green, 3,398 s
   * - e02771b, 8
     - all three and beta_reference, with LEF views and datasheets
     - 1225 passed, 1 expected failure, 352 s
     - 2,025, 2,016, 2,054 and 641 s, all SIGNOFF PASS, wall 551 to 870 s
     - green, 1,749 s
   * - c3c84d9, 2, short single-core runs on the other cores
     - all three and beta_reference, with LEF views and datasheets
     - 1228 passed, 1 expected failure, 935 s
     - 2,125, 2,136, 2,176 and 626 s, all SIGNOFF PASS, wall 1,284 to 3,542 s
     - green, 5,444 s, past the 60 minutes

In the green run of 9d8a775, ``make`` took about 4 minutes (the three sizings one after the other, each running its ngspice decks on both cores), pytest 8 minutes, the three sign-off runs 31 minutes side by side, and the studies of the three blocks 2.5 minutes side by side. Sizing the three blocks side by side with ``make -j`` did not help (about 3.5 minutes for two blocks at commit 3ebf44c against 3 minutes one after the other), so .ci/run sizes them in turn. Every sign-off run held 120 ngspice runs, and the worst linearity code took 16 Newton iterations (dac6_unary at ss_cold, code 1, and dac6_segmented at ff_hot, sample 16, code 8) and 19 for dac6_binary (ff_hot, sample 16, code 32).

The settling decks were the largest saving. With trtol=0.01 and a 1 ns largest step the tt deck of dac6_binary took 23 s alone against 150 s (design review, row 43), and the binary sign-off run fell from 1,669 s to 1,287 s of CPU. The schematic settling tests of dac6_unary and dac6_binary, which ran at a fixed 0.1 ns step, took 174 s and 144 s of setup in the run of e478d2a and seconds in that of 9d8a775.

With beta_reference and the LEF views the two-core run of 81e61d4 took 3,059 s, 9 minutes inside the budget. Each fault of a DAC block then rebuilt the reference and its LEF in its copy as well (``make all BLOCKS=NAME``), about 30 s of a fault build on six cores. Since the commit after a39a694 the specification faults of a DAC block remake only that block's schematic and layout (``make schematic layout BLOCKS=NAME``), which are all that the patched code changes and all that the faulted row's bench reads; ``huesteer reference check-dac`` alone took 24 s of CPU a build. With these builds, ``signoff run --only faults`` of each DAC block (the seeded decks, on the build of 6c6e11f, six cores) caught gate_voltage_tree with fs_ground at 6.24%, 7.02% and 6.40% (unary, binary, segmented, at ss_cold) and halved_unit with dnl_nominal at 0.494 LSB in every block, each fault's build taking 4 s. That run was stopped in the clean copy's full specification run, which ``--only faults`` adds and a whole sign-off run has already done. The two-core run of 81e61d4 shared the machine with a two-core and a six-core run for most of its time.

The two-core run of 6c6e11f took 4,723 s, 19 minutes more than the earlier runs of nearly the same design, with only short single-core work on the other six cores. Its ``make`` took 6 minutes, pytest 11 and the four sign-off runs 57 side by side, and each DAC block's sign-off took about 2,050 s of CPU where the run of 6035587 had taken about 1,220 s. Run alone on one core, the compliance deck of dac6_binary took 77 s at tt, every one of its 35 points falling back to gmin stepping, and the supply deck 18 s. Eight copies of a linearity deck on two cores took 9.2 s to 9.7 s of CPU each against 7.1 s to 7.4 s for two copies, so the eight decks that the four sign-off runs keep on two cores cost about 30% more CPU than the same decks run two at a time. Seeding the tree's nodesets in the supply, ground and compliance decks (design review, row 58) brought the next run, of a39a694, to 3,398 s: ``make`` 5 minutes, pytest 10, the sign-off runs 36 (spec about 33 minutes and the faults 3 to 4 of each DAC block) and the studies 4. The same commit saves only the vectors that the sizer's scan of the tree's diodes reads, which took its deck from 39 s to 26 s alone and left the sizings of all three blocks the same to every byte. How much of the 19 minutes came from the machine rather than the decks is not known: the decks of 6035587 had the same gmin stepping, and no run of that commit was repeated on this machine.

The runs of e02771b and c3c84d9 took about 60% more CPU than the runs above for the same decks. The layouts of e02771b differ from those of 1dbb20e only in nsdm and psdm, and ``signoff run signoff/dac6_binary.toml --only pex`` on the layouts of 1dbb20e gave the same four extracted netlists to the byte as the run of e02771b. Most of a deck's time goes into setting the circuit up. Alone on one core of the machine of those runs, the compliance deck of dac6_binary at tt from the run of e02771b took 41.8 s, of which ngspice counted 1.1 s as analysis, because it sets the extracted block and tree up twice (once for its seed operating point and again after its reset). One operating point of the same circuit took 22.5 s, 2.3 s of it analysis. The clean-clone run of 1dbb20e on eight cores, made earlier the same day, was green in 911 s.

The unary deck's trtol moved its kick figures: at tt kick_vbc_mv came to 113.7 mV against 108.9 mV at the default trtol (bias_kick row), and settle_ns to 19.56 ns against 19.57 ns. In the run of 9d8a775 step-check moved no unary figure by more than 0.26% at half the step.
