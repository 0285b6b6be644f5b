Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan, and each failing case was worked through with small ngspice runs on the kit's models. A second review read the plan and the specification without simulating. The table keeps every case that held, the fix that went into the design, and the test or run that covers it. A covering test that is not built yet says so, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The on switch can't be saturated at IOUT = 0.8 V (at ss_cold, 3.0 V its V_DS is 3.7 mV against a saturation voltage of 0.5 V), so a sizer that demands it rejects the proof block.
     - high
     - The switch is sized as a triode switch with I R_on under 10 mV at the lowest output, and the cascode must be saturated at 0.8 V less that drop.
     - tests/test_size.py (proof block accepted, switch drop under 10 mV at all three corners); fs_compliance at every corner and at the crossings (doc/verification.rst)
   * - 2
     - VBC taken from a grounded-source threshold leaves M_cs at or below its saturation edge, because body effect raises the cascode's threshold by 75 to 150 mV at its source.
     - high
     - The fit gives V_TH against V_SB. The diode's first L uses the cascode's threshold at its own source, and the sizer then picks the diode L from an ngspice scan so that M_cs sits 150 to 200 mV above its edge, and confirms every margin with an operating point at tt, ss_cold and ff_hot before it writes anything.
     - tests/test_size.py (margins against a separate ngspice operating point); fs_compliance at every corner and at the crossings (doc/verification.rst)
   * - 3
     - A tree that biases its cascodes from stacked diodes starves at ss_cold, 3.0 V (IBN fell to 0.60 uA), a 64% full-scale change.
     - high
     - Every cascode in the tree is wide-swing, with its own reduced-W/L diode on its own feed.
     - tests/test_tree.py (every tree device at least 50 mV above its edge at ss_cold, 3.0 V, in a second simulation of the schematic netlist; IBN and IBC within 0.25% over 3.0 V to 3.6 V at every corner); rows tree_ibn, tree_ibc, tree_ibn_supply and tree_ibc_supply on the extracted tree; fs_supply at every corner and at the crossings
   * - 4
     - Dummies tied with their gates to VSS turn on the inverter PMOS, which draws 2 to 3 mA from 36 dummies.
     - high
     - PMOS terminals of dummies go to VDD and NMOS terminals to VSS. A bench prints the static supply current.
     - the tree bench prints I(VDD) next to the hand sum of the branch currents (row tree_supply_current), and tests/test_tree.py compares the two on the schematic netlist; the supply current of the array with its dummies is not measured yet
   * - 5
     - A lost sqrt(2) between per-pair and per-device A_VT makes the prediction 1.41 times off, inside the factor of 1.5.
     - medium
     - sigma_VT = A_VT,pair / sqrt(2 W L) is written out. The per-device A_VT must match the kit's declared value within 15% from 200 pairs, and the predicted unit sigma our own Monte Carlo of 200 units within 15%.
     - tests/test_mismatch.py (per-device A_VT within 15% of the kit's declared value for both devices); huesteer check-sigma in CI (own Monte Carlo of 1,256 units within 15%, sign-off's unit_mismatch within a factor of 1.5, the pooled code steps of sign-off's samples within 10% at every corner)
   * - 6
     - r_o of M_cs just above its edge is far below the mid-rail figure, and with L_cas = 0.5 um full scale moved 1.09% over the output range.
     - high
     - The fit gives g_ds/I_D against V_DS near the edge. L_cas is at least 1 um and chosen from that slope for a 0.25% target, and the spare headroom buys M_cs its margin.
     - tests/test_size.py (full-scale change of one unit from the sizer's ngspice sweep); the unit bench in signoff/dac6_unary.toml on the extracted cells; fs_compliance at every corner
   * - 7
     - 180 linearity samples at 20 s each take an hour on one core, past the CI budget.
     - medium
     - A sample must stay under 8 s, and the fault copies get their own 10 minutes.
     - CI wall time printed by .ci/run with each block's run count and CPU seconds; ``huesteer budget`` in ``make test`` (every linearity code in at most 25 Newton iterations without gmin stepping), see row 18
   * - 8
     - The tree's NMOS cascode bias diode is fed from a PMOS branch, whose diode is fed by a cascoded NMOS leg that needs that same cascode bias. At power-up with the line at 0 V nothing conducts, and only leakage can start the tree. Every row starts from a DC solution, so sign-off would not see it.
     - high
     - The diodes that bias the tree's cascode gates are fed through uncascoded mirrors driven straight from the IREF diode, so no cascode gate depends on itself. A VDD ramp bench from all nodes at zero runs at ss_cold.
     - the tree_ramp bench on the extracted tree at all three corners (row tree_startup); tests/test_tree.py runs it at ss_cold on a hand-written tree with the faulty feed, which holds 2 uA at its operating point and stays off through the ramp
   * - 9
     - The currents between the blocks were not defined, so a remote bias split into two halves fed with one unit current would give a 0.5 uA LSB. Every row is relative (endpoint LSB, relative full scale), and sigma moves too little for the factor of 1.5 to notice.
     - high
     - IBN is one unit current for each full unit stack of the remote bias ([remote] copies, 26 for the proof block since row 13) and IBC is two unit currents into two diode halves, written in sizing.toml. The sizer fails when one unit's current is more than 2% from lsb_current at any corner, and the unit bench holds the extracted unit to 1 uA within 2%.
     - tests/test_size.py; the unit_current and unit_steering rows, and the full_scale row (63 uA within 2% from the extracted tree and array at every corner) in signoff/dac6_unary.toml
   * - 10
     - The units' cells keep the common centroid, but their current sources do not. Alternate rows are mirrored, so M_cs sits 1.89 um below its cell's centre in upright rows and above it in mirrored rows, and the on-set of M_cs devices is up to 2.2 um off the centre in y (code 1). The remote-bias M_cs pair of the first release sat 2.2 um right of and 0.3 um below the units' M_cs centroid (not measured again for the 26 copies).
     - low
     - None for now. A linear gradient of 1 %/mm moves a code's current by about 2e-5 of one unit through this offset, against a unit sigma of 2.6%. Mirroring the unit about its own centre line would remove it, at the cost of a second unit layout.
     - huesteer check-layout prints the unit-cell centroids; the device offset is noted in doc/layout_check.rst

Review of the first release
---------------------------

The signed-off first release (commit 5374d1a) was probed with a sign-off run at another seed, on its extracted netlists and on waveforms of the settling deck. Each case below was mended at its cause, and no limit was eased. The figures before and after are in Verification of dac6_unary, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The T tracks run in met3 over the met2 VBN and VBC rails of every row below their own (29 fF from the switching nets to IBN and 32 fF to IBC in the extraction). A full-scale step kicks VBN by 145 mV and VBC by 315 mV at tt, and the output took 283 ns to 389 ns to settle while two remote M_cs recharged the lines.
     - high
     - The T tracks run on met4 over a met3 plate on VSS in every column, opened only where a track drops to its unit. The extracted coupling falls to 5.5 fF (IBN) and 19 fF (IBC), most of what is left coming from inside the unit cell. The 26 remote copies of row 13 give VBN thirteen times the conductance of the two copies before, so it recovers that much faster.
     - shield part of ``huesteer check-layout`` (every crossing of a switching net over IBN or IBC has VSS metal between); ``huesteer coupling`` in ``make test``; rows bias_kick and settling (stretch). The coupling left in the unit cell and under the output columns stands in signoff/pending as huesteer:bias_coupling
   * - 12
     - The settling bench read only IOUT, which carries nothing at code 0, so its falling edge said nothing. Under trapezoidal integration I(Vout) alternated between time points and the figure moved with the step, and at ff_hot the final-value window began 11 ns after the settled point.
     - medium
     - Each edge is read on the output that carries the current after it, with Gear integration, 1 us phases, the final value from the last 200 ns of each phase, and a settled point that must fall in the first 500 ns or the deck fails.
     - tests/test_benches.py (stand-ins with both edges in both orders, late edges and missing nets fail); the half-step test on the schematic netlists, where rise_ns, fall_ns and settle_ns move under 5% (rise_ns 1.6% on the build of ca8358c)
   * - 13
     - The tree's mismatch spread full scale by sigma 5.6% (tt), 6.5% (ss_cold) and 4.8% (ff_hot), 52 uA to 75 uA at mean and 3 sigma, and no row saw it. The 1:1 PMOS mirror of single 2/1.94 um devices, the 4:2 NMOS split and two remote M_cs against 63 units each took a share.
     - high
     - The sizer scales every mirror device of the tree with the fitted A_VT (NMOS unit 6.25/15.78 um, PMOS unit 10.15/8.54 um, a four-unit PMOS diode, a 4:8 NMOS split) and picks 26 remote copies of the unit stack, so that abs(mean) + 3 sigma of full scale is predicted at most 3.0% at every corner. IBN becomes 26 uA and the tree draws 39 uA.
     - own row full_scale_spread (mean - 3 sigma and mean + 3 sigma of code 63 within 63 uA +-5%, 30 samples, three corners); ``huesteer check-spread`` against sign-off's samples and against our own Monte Carlo of 200 trees; the hand calculation in Bias tree
   * - 14
     - A single M_cs halved from 0.84 um to 0.42 um carried 0.45 to 0.58 of a unit because of the narrow-width shift, so the halved_unit fault failed the dnl row only at ss_cold.
     - medium
     - M_cs is two fingers of 0.42/4.27 um in the units and in every remote copy, and the fault drops one finger. The own row dnl_nominal holds the largest |DNL| without mismatch to 0.1 LSB at every corner.
     - the halved_unit fault fails dnl_nominal at tt, ss_cold and ff_hot (0.494 LSB), in three runs instead of 90 samples
   * - 15
     - The start-up bench fed IREF from a source held at full supply while VDD ramped, and judged IBN only.
     - low
     - IREF follows the ramping VDD, and the row takes the larger error of IBN and IBC.
     - row tree_startup at three corners; tests/test_tree.py shows the tree with the faulty feed staying off under the new bench
   * - 16
     - With 24 remote copies drawn in one row, each remote half grew to 12 stacks side by side and dac6_unary to 369 um by 98 um (36,067 um²), twice the area of the array itself.
     - medium
     - Each half stacks its copies in as many rows as the grid's height allows (13 rows of one stack for 26 copies), with two met3 columns joining the rows' IBN and IBC rails. The block is 172.5 um by 97.7 um (16,853 um²).
     - tests/test_array.py (row splits, 2, 8 and 24 copies, a five-row build through the layout check); drc, lvs and pex in the sign-off run; huesteer check-layout (remote centroid at the array centre)

Review of the first release: sigma at every corner
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - check-sigma compared the unit sigma at tt only, with one code step over 30 samples (unit_mismatch, known to about 13%) and with 400 units at one seed, whose sigma has a standard error of 3.5%. The prediction took gm/I_D at V_DS = 1.65 V from the tables and added the nfet's negative A_beta intercept as a positive term. It came to 2.60%, 3.10% and 2.13% at tt, ss_cold and ff_hot, 0.94, 0.88 and 1.00 of the pooled sigma of the sign-off run in verification.rst.
     - medium
     - The unit sigma is predicted at every corner from gm/I_D of one M_cs finger at the unit's own operating point, with a negative intercept taken as zero in the sizer too. It is held within 10% of the unit sigma pooled over all 1,890 code steps of each corner's linearity samples (1.02, 1.01 and 1.04). The own Monte Carlo has 1,256 units in four decks at fixed seeds, a standard error of 2.0%, and keeps its 15% bound (0.995).
     - ``huesteer check-sigma --folder`` in ``make test``; tests/test_check_sigma.py (each bound just inside and just past, the worst corner in both orders, missing, truncated and garbled run folders from a trimmed sign-off run)

Review of the first release: sizer inputs
-----------------------------------------

We held the input check and the sizer against each other over the whole range that the check accepts. The LSB currents of tests/cases/lsb_*.toml (iref four unit currents, the remote bias at two copies) were sized with ``python3 -m pytest tests/test_lsb_sweep.py``, and 35 currents from 0.1 uA to 10 uA were taken through the equations and the matching pick alone with ``PYTHONPATH=. python3 doc/lsb_sweep.py``, both on the sizer of commit e564306. Every refusal below now comes before the first ngspice run, and no limit was eased. On the same sizer, ``python3 -m huesteer size designs/dac6_unary.toml --output`` into a scratch folder wrote a sizing.toml identical to tests/cases/proof_sizing.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The input check took bits from 1 to 8, but the array is drawn only as the 9 by 7 grid of 63 units, so every other value was refused by the sizer after the input had loaded.
     - low
     - The input check took only the bits of the grid that was drawn (bits = 6) until every grid from 3 to 8 bits was built. It now takes bits from 3 to 8 for every architecture, and unary_bits from 1 to bits - 1 for a segmented block, and names the bound when it refuses.
     - tests/test_design.py (bits 2 and 9 fail, bits 3 and 8 pass for every architecture, unary_bits 0 and bits fail, tests/cases/design_bits_nine.toml fails); tests/test_sizes.py (every size from 5 to 8 bits sized from the equations, drawn and checked; 3 and 4 bits refused by the matching pick and listed)
   * - 19
     - At the low end of the LSB range the VBC diode, held at W = 0.42 um and L of at most 20 um, can't lift M_cs into its 150 mV to 200 mV window, and only the confirmed M_cs margin after the scans said so. The equations put M_cs 4 mV (0.1 uA) and 61 mV (0.2 uA) above its edge at tt with L = 16 um. The matching pick, which now runs ahead of the scans, refused these currents for the tree's sake instead.
     - medium
     - The sizer's equations find the M_cs margin that the diode sets at tt at the longest fitted L (16 um), with the cascode's threshold at its own source, and refuse below 150 mV, naming the diode's W and L. The floor lies near 0.35 uA (0.345 uA is refused at 137 mV, 0.35 uA passes at 180 mV). It steps rather than slides, because the picked V_OV of M_cs and L of the cascode step with the current. For the proof block's diode (9.68 um) the equation gives 183 mV at tt against the confirmed 173 mV.
     - tests/test_size.py (0.345 uA fails, 0.35 uA passes, the equation against the proof block's confirmed margin); tests/test_lsb_sweep.py (0.1 uA refused before any ngspice run)
   * - 20
     - Much of the accepted LSB range can't be built. Of the points tried with the equations and the matching pick, 0.5 uA to 0.65 uA and 0.75 uA to 1.9 uA pass, and ngspice confirmed the unit and tree margins at 0.5 uA, 1 uA and 1.8 uA. From 0.35 uA to 0.45 uA, at 0.7 uA and from 2 uA to 2.75 uA no tree and N keep the full-scale spread within its 3.5% aim. From 2.8 uA M_cs at W = 0.84 um needs L below 0.5 um for V_OV = 0.2 V, and from 6 uA the switch needs W over 5 um.
     - medium
     - Each of these refusals comes from the equations or the matching pick, before any ngspice run, and names its bound. The holes at 0.7 uA and from 2 uA stay open, because closing them needs larger tree mirrors than the fitted lengths allow, or a pick that trades V_OV of M_cs for matching.
     - tests/test_lsb_sweep.py (0.1, 0.5, 0.7, 1.8, 2.7, 3 and 10 uA; the two sized points take about 70 s each on two cores, the refusals under a second)
   * - 21
     - A full-scale change over the compliance range above the 1% of the fs_compliance row only added a note.
     - medium
     - The sizer refuses an equation estimate over the row's max, and a confirmed one from ngspice at any corner, naming the row. The max is read from the locked limits. A change between the 0.25% aim and the row stays a note.
     - tests/test_size.py (1.001% refused and 0.999% noted, from the equations and from the confirmed margins; a missing, text or garbled row fails)
   * - 22
     - A compliance maximum above the supply minimum was refused as "max = 3.8 is above 3.0", which does not say what 3.0 is.
     - low
     - The message names the bound (supply.min), and so do the messages for supply.nominal outside the supply range and supply.max over the device rating.
     - tests/test_design.py (tests/cases/design_over_supply.toml and the cases just past each bound)
   * - 23
     - iref that is not a whole number of LSB currents was refused by the tree only after the unit stack's scans.
     - low
     - The input check refuses it, and also more than 16 input units.
     - tests/test_design.py (4.5 uA and 17 uA fail, 16 uA passes)
   * - 24
     - A run wrote its ngspice decks and logs under build/NAME/spice even when --output named another folder, and a refused run left the sizing of an earlier run in place.
     - medium
     - The decks go under OUTPUT/spice. A refused run removes sizing.toml and sizing_report.md from its output folder, and a run that succeeds writes both through partial files, so a run never leaves one without the other. The decks of a refused run stay for diagnosis.
     - tests/test_size.py (refused run with an earlier sizing in place, refused input via the command line)
   * - 25
     - From 2.65 uA the cascodes that the sizer tries after L = 1 um run past the fitted current density, and the sizer stopped with a table lookup error that named no input.
     - low
     - A cascode outside the fitted tables is skipped as an option, so the refusal comes from the bound that the input breaks (the matching pick at 2.7 uA).
     - tests/test_lsb_sweep.py (2.7 uA)

Review of the first release: set-up and budget
----------------------------------------------

A clean clone on a machine with the tools but without the project's Python packages, and the cost of a sign-off run on machines whose speed and core count change, were probed after the first release.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - ``make`` on a clean clone stopped at its first command with ``ModuleNotFoundError: No module named 'tomli_w'``, because only .ci/run installed the packages, and it installed them into the machine's own Python.
     - high
     - ``make`` makes a virtual environment under build/venv and installs the packages of pyproject.toml into it with pip. Every target, and the command of each layout fault in signoff/dac6_unary.toml, runs ``build/venv/bin/python -m huesteer`` from the checkout. The package itself is not installed, so a fault copy at another path runs its own patched code. .ci/run installs no Python package of its own.
     - the clean-clone run with an empty HOME in doc/verification.rst (Clean-clone run), which includes the faults check in copies of the project; .ci/run
   * - 27
     - The sample budget was held in seconds (huesteer:sample_time, 8 s a linearity sample), which moved by a factor of two from run to run and would move again on a machine with 2 cores instead of 8. The figure could only be printed, so nothing gated the cost.
     - medium
     - The budget is held by counts. The linearity deck pauses after each code and prints ngspice's running iteration total, and ``huesteer budget`` fails when a code takes more than 25 Newton iterations or falls back to gmin or source stepping. The seconds row is removed from signoff/pending. .ci/run prints each block's ngspice run count, CPU seconds and wall time.
     - tests/test_budget.py (25 and 26 iterations, the worst code and the worst run in both orders, a gmin fallback, a trimmed sign-off log with a code raised just past the limit, and missing, truncated, garbled and non-growing logs, which fail); ``make signoff-study``

Review of the binary-weighted variant
-------------------------------------

The plan's findings on the variants (its cases 15 and 16 and the notes on the group check and the lost_centroid patch) were built into dac6_binary, and the work on it turned up the other cases below. Each was mended in the design or the checks, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - A binary array's worst DNL step (code 31 to 32) has a sigma of sqrt(63) unit sigmas, and sign-off's statistic comes to 20.2 sigma_u through the binary grouping (12.5 for INL). With the unary block's unit (3.06% at ss_cold from the fitted tables) the DNL would be 0.62 LSB.
     - medium
     - The sizer works out the unit target from the block's own grouping (the largest unit sigma whose mean + 3 sigma meets 0.7 LSB of INL and 0.35 LSB of DNL, 10,000 numpy draws) and grows M_cs, W and L together, until the worst corner's unit sigma meets it. target_sigma is no longer typed into the unary design input. dac6_binary gets M_cs of two 0.75/7.57 um fingers (3.2 times the unary area), 1.71% at ss_cold against a target of 1.72%, DNL binding. The unary M_cs is unchanged, because its target (5.57%, INL binding) does not bind.
     - tests/test_predict.py (targets of the three groupings against the plan's statistic); rows dnl and inl of dac6_binary; the DNL and INL comparison of ``huesteer check-sigma --folder``
   * - 29
     - Two blocks built into one build/ would share the cells unit_cell, remote_bias and bias_tree at different sizes, and their Magic device cells and scratch files too, so one block's LVS would read the other's cells.
     - high
     - Every cell is named by its block (NAME_unit, NAME_dummy, NAME_remote, NAME_remote_half, NAME_tree), device cells carry the block's name, and Magic draws each block's devices into build/devices/NAME. The geometry of dac6_unary is unchanged (an XOR of the old and new flattened GDS, layer by layer, is empty).
     - tests/test_array.py (two blocks share no cell); drc and lvs of both blocks from one build in CI
   * - 30
     - Pairs dealt to the binary groups farthest first, each to the group that it brings nearest its share of the squared distance, left B[1] holding an outer pair. The worst code then carried a quadratic-gradient error of 124 pitch^2, against 33.3 for runs of the unary order dealt out by weight and 30.0 for the unary block.
     - medium
     - The groups start as runs of the unary order (B[0] the centre unit), and pairs are swapped between groups while a swap lowers the worst code's error. The binary grouping ends at 12.0 pitch^2 and the segmented one at 10.7. Every group stays a set of point-symmetric pairs, so a linear gradient still cancels.
     - tests/test_grouping.py (12.0 against 33.3 by hand, every group centred, every size from 3 to 8 bits passes its own check)
   * - 31
     - The pooled unit sigma of check-sigma read 63 code steps a sample as independent, which holds for the unary block only. A binary sample has 6 independent group currents.
     - medium
     - A grouped block pools each input's error over the square root of its unit count, and the bound is three standard errors of a sigma from that count (17.3% for 30 samples of 6 groups), worked out in the code.
     - tests/test_check_sigma.py (bounds on both sides, hand-made binary and segmented sets, damaged files); ``make signoff-study``
   * - 32
     - The odd-code centroid check of the layout says nothing about an input that drives the wrong number of units, and a swap inside one group changes nothing.
     - medium
     - check-layout finds each input's group from the switches its net gates, holds its unit count to the input's weight and its centroid at the centre within 5 nm. The lost_centroid_binary patch swaps units of B[1] and B[2].
     - tests/test_check_layout.py (a unit moved 5 and 6 nm, a group one unit short, units of two groups swapped, a swap inside a group, missing and garbled GDS); the lost_centroid_binary fault
   * - 33
     - The sizer printed its predicted DNL and INL, but nothing held them against sign-off's samples, so a wrong grouping in the prediction would go unseen.
     - low
     - ``huesteer check-sigma --folder`` works out sign-off's statistic at each corner from the code currents of its linearity samples and holds it within a factor of 1.5 of the prediction through the grouping at that corner's unit sigma.
     - tests/test_check_sigma.py (a factor of 2 either way fails, the statistic equals predict's on the same draws); ``make signoff-study``
   * - 34
     - The modules array and layout, fit and mismatch, and schematic, size and tree imported each other, some inside functions, so a change in one could break another at run time only.
     - low
     - The remote bias and the build entry point moved into array, the shared model-file helpers into models_file, vth_body into models, IBC_UNITS into design and the tree's schematic cell into schematic.
     - tests/test_imports.py (no circle among the package's modules, imports inside functions included)
   * - 35
     - The tree's matching pick gave dac6_binary 10 remote copies, since its larger M_cs matches better, but its bias nodes then recovered from a full-scale step slowly. The step settled in 199 ns at tt and ss_cold on the extracted netlists (commit 7660651), against 20 ns for dac6_unary.
     - medium
     - designs/dac6_binary.toml sets remote_copies = 26, as dac6_unary has. Settling fell to 36 ns at tt for 16 uA more in the tree. The settling row is a stretch row, so nothing gated the slow design, and the sizer's pick still weighs matching and current only.
     - settling and bias_kick rows of dac6_binary (36.1, 32.3 and 40.6 ns at commit 7976106)
   * - 36
     - The coupling report found only the complements named after their unit (xu0_tb), and the binary extraction names the others by place, so it reported 0.07 fF for dac6_binary without failing.
     - medium
     - ``huesteer coupling`` takes the complements as the gates of the switches into IOUTB, and the inputs as T[k] or B[k]. It reports 26.4 fF from the switching nets to IBC for dac6_binary (10.8 fF from B[5] alone) against 19.2 fF for dac6_unary.
     - tests/test_coupling.py (complements named by place); ``make signoff-study``
   * - 37
     - With two blocks, ``make test`` on two cores ran the tests beside both sign-off runs. The tests took 2,502 s there and two schematic settling runs of the tests passed ngspice's 600 s time-out, so the clean-clone run of commit bc19df1 failed after about 53 minutes with both blocks at SIGNOFF PASS.
     - high
     - The tests run first, on one pytest-xdist worker a core with each file on one worker (726 s on two cores), and the sign-off runs of the blocks start together after them. The extracted settling deck of dac6_unary lets ngspice's step grow to 1 ns away from the edges, where the default had held it at the 0.1 ns print step: one tt run took 20.6 s of CPU against 116.4 s, with the settling and kick figures within 0.4% (single runs of the sign-off deck of commit 7976106, one core, beside other runs). dac6_binary keeps the default step. At 0.25 ns its run took 89 s against 152 s, but in the four-core clean-clone run of commit 5e690bd step-check moved its downward carry area by 5.61% at half the step, over the 5% it allows, so that change was taken back. The schematic and stand-in decks of the tests run at the default step, because their edges are sub-nanosecond. ``huesteer step-check`` halves the largest step with the first.
     - the clean-clone runs on two and four cores in doc/verification.rst; tests/test_step_check.py; ``make signoff-study``
   * - 38
     - ``huesteer step-check`` moved the carry areas of dac6_segmented by 13.8% and 9.6% when it halved the 0.1 ns step of the tt settling deck (sign-off run of commit c0c36b6), over the 5% it allows. At ngspice's default trtol of 7 the step grew to 0.075 ns inside the 0.2 ns input ramps, so the lobes of the 100 LSB carry spike, which make up most of each area, were drawn from a few time points. The carry_glitch row was off by up to 57% at ss_cold.
     - medium
     - The segmented settling deck sets trtol=0.01 and lets the step grow to 1 ns away from the edges, written by benches/write_benches.py for that block only. At half the step every figure moves by at most 0.66% at tt, 0.38% at ss_cold and 0.27% at ff_hot (commit c02bd87), and a corner's run takes 28 s to 35 s against 172 s to 193 s. trtol=0.1 settled the extracted deck too, but left the schematic run of the tests moving by 7%. The pending row huesteer:carry_glitch_step is removed.
     - ``huesteer step-check`` in ``make signoff-study``; the settling runs of commit c02bd87 in the dac6_segmented notes (Time step of the settling deck); tests/test_benches_segmented.py (deck against its writer, carry on the schematic netlists)

Review of the sizes
-------------------

Every size from 3 to 8 bits was held against the sizer, the array writer and ``huesteer check-layout`` in tests/test_sizes.py, and each size was also taken through ``huesteer size`` with ngspice (Sizes, Full sizings). The 3-bit and 4-bit blocks were refused there, and the fix moved some bounds of the LSB sweep of row 20. The figures below are from commit 73764ba (``python3 -m pytest tests/test_sizes.py``, ``huesteer size`` on each size, and ``PYTHONPATH=. python3 doc/lsb_sweep.py``). No limit was eased, and dac6_unary and dac6_binary size to exactly the same devices and counts as before.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - The tree's matching pick refused every 3-bit and 4-bit block, before any ngspice run, because M_cs was grown for linearity only. At that M_cs (3.06% at ss_cold) the 7 or 15 units and 32 remote copies alone gave 4.33% and 3.37% of abs(mean) + 3 sigma of full scale, against the pick's 3.5% aim.
     - medium
     - At each corner the unit target is the smaller of the linearity target and the largest unit sigma for which the pick still finds N and a tree. That limit comes from the pick's own terms at N = 32, four PMOS diode units and the largest mirror units. M_cs is grown until it meets both, and the sizer prints and notes which row binds. The 3-bit blocks take M_cs of 2 x 0.64/6.51 um (2.00% at ss_cold) and the 4-bit blocks 2 x 0.49/4.93 um (2.65%), and all six confirm with ngspice. The pick then needs N = 32 and nearly its largest tree, 7,662 um² and 6,939 um² of mirror and remote gate area against 3,104 um² for dac6_unary, because the target asks for the least M_cs that the pick can serve. dac6_unary now names the full-scale spread as its binding row (3.85% at ss_cold, under its INL target of 5.57%), but its M_cs is already under both.
     - tests/test_sizes.py (every size from 3 to 8 bits sized, drawn and checked, the binding row named, M_cs one grid step under the 3-bit and 4-bit targets refused by the pick with its bound); tests/test_fullscale.py (the pick just inside and just past the limit, the tree alone just inside and just past the aim); tests/test_size.py (the smaller of two targets in both orders, M_cs refused one grid step past the length the full-scale target needs); tests/test_mismatch.py (M_cs grown to exactly the longest length)
   * - 40
     - The larger M_cs moves bounds of the LSB sweep (row 20). 0.7 uA and 2 uA to 2.75 uA now pass the equations and the pick. The VBC diode's floor (row 19) moves from 0.35 uA to 0.5 uA, because a longer M_cs needs more of the diode, so 0.35 uA to 0.45 uA are now refused by the diode reach instead of the pick, and 0.3 uA is refused by a full-scale target that needs M_cs longer than the fitted 16 um. At 2.7 uA ngspice then holds M_cs 139 mV to 145 mV above its edge with the scanned diode, under its 150 mV window, so that run is refused only after the scans.
     - medium
     - 0.7 uA sizes and confirms with ngspice. The late refusal at 2.7 uA stays open: the equations' diode reach at tt is more hopeful than the scan. 2 uA to 2.6 uA and 2.75 uA were not taken through ngspice.
     - tests/test_size.py (0.495 uA refused at 134 mV, 0.5 uA passes); tests/test_lsb_sweep.py (0.7 uA sized, 2.7 uA a listed miss)

Review of the three-block budget
--------------------------------

With dac6_segmented, CI signs off three blocks, and the clean-clone runs on two cores were the measure. The figures below name their runs, which are described in doc/verification.rst (Three blocks on two cores).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - With KLU as ngspice's solver in the sign-off runs (``options = "klu"`` in [spice] of both blocks, commit 3ebf44c), 537 linearity codes of dac6_binary and one of dac6_unary fell back to gmin stepping in the two-core clean-clone run, and ``huesteer budget`` failed the study. Run again alone with the same deck and seed, code 16 of tt_sample_15 of dac6_binary took 400 Newton iterations with KLU and 14 with the default solver, with the same figures to ten digits. KLU had taken one linearity deck of the run of eb6bba4 from 6.9 s to 3.8 s and one settling deck from 150 s to 113 s.
     - medium
     - Taken back at commit 8b9d3c2. The linearity codes must converge from the seeded nodesets in at most 25 iterations, and with KLU they don't.
     - ``huesteer budget`` in ``make signoff-study``; the two-core run of 3ebf44c
   * - 42
     - The linearity decks of dac6_unary and dac6_binary printed their figures also for a sweep cut short, because ngspice reads an index past the end of a vector as its last element, with only a warning. Sign-off would have judged code 62 as full scale. Only the count of ``huesteer budget`` (65 counts a run) would have failed. The segmented deck already held its figures back.
     - medium
     - Every linearity deck prints its figures only when the sweep holds all 64 codes, and otherwise echoes how many it holds (commit e478d2a).
     - tests/test_benches.py, tests/test_benches_binary.py and tests/test_benches_segmented.py (a sweep cut short prints no figures)
   * - 43
     - The settling deck of dac6_binary held its step at the 0.1 ns print step over all 3,000 ns, because a larger step had moved the carry area by 5.61% at half the step (row 37). One tt run took 150 s alone on one core (sign-off deck of eb6bba4). The schematic settling run of the unary tests moved rise_ns by 13% at half the step before the deck's step was tightened (trtol 0.01); on the build of ca8358c it moves 1.6%.
     - low
     - As for dac6_segmented (row 38), the binary and unary settling decks set trtol=0.01 and let the step grow to 1 ns (commits e478d2a and 9d8a775). The binary tt run took 23 s alone (sign-off deck of e478d2a), and step-check moved no figure by more than 0.73%. The binary carry areas at tt came to 19.43 and 22.87 LSB ns against 19.84 and 23.08 LSB ns at the fixed step, within 2% of the earlier run at half the step. The unary schematic run now moves rise_ns by 1.6% at half the step (0.515 ns to 0.507 ns), so that case passes, and the schematic settling tests of both blocks take seconds instead of minutes.
     - ``huesteer step-check`` in ``make signoff-study``; tests/test_benches.py (time step on the schematic netlists); tests/test_benches_binary.py (carry on the schematic netlists)
   * - 44
     - When the studies of the blocks ran side by side, they shared the work folders build/step_check, build/check_sigma and build/check_spread. In the two-core run of e478d2a, the binary step-check lost its cells.spice to another block's and failed, while the three sign-off runs had passed. The check-sigma runs of that study may have mixed their decks too, though all three passed.
     - high
     - Each block's study works in build/NAME/step_check, build/NAME/check_sigma and build/NAME/check_spread (commit 9d8a775). The study of that run, repeated with the new Makefile on its folder, passed for all three blocks in 140 s on two cores.
     - the two-core clean-clone run of 9d8a775

Review of the beta-multiplier reference
---------------------------------------

beta_reference replaces the benches' ideal IREF and is signed off as its own block (design note Beta-multiplier reference).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45
     - A plain beta multiplier's current goes as 1 / (mu R^2), and the locked corners pair the high passives with the slow, cold corner. The fitted nfet mu C_ox falls from 116.0 to 58.3 uA/V² between ss_cold and ff_hot, and no poly resistor's temperature coefficient (under 0.1%/K) makes up that factor of two. res_xhigh_po, which the plan named, shows no temperature change in ngspice, though its model card declares -0.247%/K.
     - high
     - beta_reference lifts the reference side of the loop by one diode, MNA, so the resistor carries V_GS of MNA plus the pair's step. That V_GS is largest at ss_cold and smallest at ff_hot, where the resistor is too. The resistor is res_generic_po (1356 um at 0.33 um), whose +0.089%/K is applied in ngspice, and it spreads by 1.34 between the locked extremes. Builds with res_xhigh_po (signed off at commit 861eee6) and res_high_po (a261472) came first.
     - row iref at every corner (3.600 to 4.102 uA, sign-off run of commit 9d32fcd); the crossings run and ``huesteer reference check-dac`` in doc/beta_reference.rst; tests/test_reference.py (the equations, bounds just past each limit)
   * - 46
     - The loop's zero-current state is stable, and its cascode bias VCP is fed by a copy of the loop's own current, so an injector on VGP alone leaves the cascodes off. A start-up that stays on once the loop runs adds its current to IREF.
     - high
     - MS2 pulls the sense node S up from VGP while VGN is low, and S turns on MS1 (VGP into VGN) and MS4 (VCP down). MS3, gated by VGA, holds S at VSSB once the loop runs, and MS2 is then off because VGN sits above VGP less a threshold.
     - rows start_up_fast, start_up_slow, start_up_held and start_up_dip (10 us and 1 ms ramps from every node at 0, the held zero-current state, and a 10 us dip to 1 V, at every corner) and start_up_current (MS2 at 18.7 pA at ff_hot, commit 9d32fcd); the start_up_removed fault, caught by start_up_held at every corner; the same rows at the crossings
   * - 47
     - Two simulator traps hide in the reference's benches. With the trapezoidal rule the transient benches read IREF 1% to 6% off its operating point for hundreds of microseconds with every node settled. A cold operating point in HSPICE mode, as every point of a DC sweep is, settled once with the resistor node at 22 kV, where the model's voltage coefficient leaves the resistor almost open, and full scale read zero.
     - medium
     - The transient benches use Gear integration. The DC benches step the supply and the output with one operating point a step, and shunt every node by 1 Tohm, which adds picoamperes. The sizer's decks do the same.
     - every start-up run ends within 0.0002% of its operating point (sign-off runs of commits a261472 and 9d32fcd), and the full-scale rows of beta_reference agree with their step neighbours (sign-off run of commit a261472)
   * - 48
     - At the crossings the resistor's corner and V_GS of MNA push the same way. With res_high_po IREF reached 5.541 uA (+38.5%) with the passives low at ss, -40 C, and 2.729 uA (-31.8%) with them high at ff, 125 C, a spread of 2.03 against the 1.86 that +-30% allows, and MPAC kept only 12 mV above its edge at the first (commit a261472).
     - medium
     - R1 is res_generic_po (commit 9d32fcd), whose card moves R with the transistors' process corner as well as with the passives. IREF spans 2.951 uA to 4.892 uA over the corners and crossings, 5.4% inside the nearer bound, and MPAC keeps 72 mV at ss_cold_passives_low. Case 49 covers what this rests on.
     - signoff/crossings_reference.toml, run once outside CI, passed its iref row at each of its four crossings (commit 9d32fcd); ``huesteer reference check-dac`` in ``make reference`` (full scale within 0.116% over IOUT at both extremes); the sizer's notes in build/beta_reference/sizing.md list a crossing past +-30% or a device under 50 mV
   * - 49
     - The crossings margin of the res_generic_po cell comes wholly from one term of the kit's card, the poly CD, which narrows the body at ss (R +8.7%) and widens it at ff (R -7.4%). The res_high_po card moves its width the other way for the same CD, and without the term the spread is 1.991, past the 1.857 that +-30% allows. A resistor whose silicon follows the res_high_po sign would leave IREF outside the bound at the crossings.
     - medium
     - None in the design. The card is what the kit declares and what sign-off simulates, so the cell is signed off against it, and the dependency is stated in the design note (section Choice of the resistor). No statistical run of the resistor's process parameters was made.
     - the crossings study's estimate without the term (doc/beta_reference_crossings.py at commit 8ba50bf); the crossings run of commit 9d32fcd with the term

Review of the views
-------------------

The cases below came up while the LEF generator was written and held against sign-off's lef check (design note Views).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 50
     - A port whose label is missing from the top cell, or sits off its metal, would leave its PIN out of the LEF or give it no shape, and a LEF with fewer pins still reads.
     - medium
     - ``huesteer lef`` takes the port list from the cell's [[cell]] entry in the sign-off configuration and stops on a port with no label and on a label with no metal of its own layer under it.
     - tests/test_lef.py (label removed, label moved off its track)
   * - 51
     - A cell whose layout does not start at its origin would give pins shifted against SIZE, or a SIZE that leaves metal outside it.
     - low
     - The generator refuses such a cell rather than write an ORIGIN, because every cell that ``huesteer layout`` draws starts at (0, 0).
     - tests/test_lef.py (cell shifted by 0.1 um)
   * - 52
     - IBN and IBC flow out of the tree and into the block, so one direction table for every cell would call one side wrong.
     - low
     - IBN and IBC are OUTPUT on a cell named *_tree and INPUT elsewhere, and a port with no known direction stops the generator.
     - tests/test_lef.py (the same cell named with and without _tree, an unknown port)
   * - 53
     - A pin carries only the metal of its labelled layer, and OBS follows the drawn metal, so a router may reach a pin on that layer only and may pass over the array in the gaps and on met5.
     - low
     - None yet. The blocks are placed by hand, and no router has used the abstracts.
     - design note Views (Limits of the abstracts)
   * - 54
     - A datasheet written from a run that lacks a figure (a bench that failed to print, a corner left out) could show a blank or a zero in place of it, and a datasheet rebuilt in CI from a fresh run could never equal the committed one, because it names its run.
     - medium
     - doc/datasheet/write.py reads only committed copies of one run, checks every row of that run's configuration for figures at tt and the two ends of every 3 sigma spread, and stops on anything missing or not a finite number.
     - tests/test_datasheet.py (every datasheet regenerated unchanged, a missing row, tt figure, spread end, file and curve point, a garbled figure, a table.md that disagrees with values.csv)
   * - 55
     - A datasheet could print the figures of an own check that failed or stopped half-way, since the study's output is only text.
     - medium
     - ``make signoff-study`` keeps each check's output in build/NAME/study, and the generator stops when a kept output has a FAIL line or lacks the line that the check prints only when it ends (its verdict, or its count for budget and coupling).
     - tests/test_datasheet.py (a FAIL line added, the verdict removed, each output missing)
   * - 56
     - A settling or start-up waveform is far larger than a curve file, and waveforms are not committed, so the datasheet's waveform plots can't be drawn again from the copies.
     - low
     - The waveform plots are drawn once when a run is copied, like the layout picture, and committed as PNG files in the run copy. The benches write the waveforms into the build only. A waveform file with an odd column count or a word that is no number stops the copy.
     - tests/test_datasheet.py (garbled, short and missing waveforms; the PNG files missing)
   * - 57
     - The reference's DC benches gained vectors that collect the swept points, and a new vector that shadowed a node or a figure could change a figure of the row it serves.
     - low
     - The vectors live in the constants plot under names that no deck uses for a node, and the decks with and without them were run on the build of ca8358c. Supply at tt, and compliance and reference at every corner, printed the same figures to every digit.
     - the sign-off runs of beta_reference
   * - 58
     - The supply, ground and compliance decks of the three DAC blocks started every DC point cold, as ngspice does in HSPICE mode, and every point fell back to gmin stepping. The compliance deck of dac6_binary took 77 s alone at tt (12,565 Newton iterations for 35 points) in the two-core clean-clone run of 6c6e11f, whose CI took 4,723 s, past the 60 minutes.
     - medium
     - The three decks solve one operating point first and seed nodesets on the tree's nets from it, as the linearity deck does. The same compliance deck took 6.7 s (394 iterations). Over the three blocks and corners, ``signoff sim`` on the build of 6c6e11f gave the same fs_compliance, full_scale and static_current to five digits, fs_supply within 0.5% and fs_ground within 5.7%, a change of under 3e-7 of full scale in a figure over 1,000 times under its limit.
     - tests/test_seeded_decks.py (every seed, operating point and reset before the sweep in the nine decks; a deck without its reset, without one nodeset, and seeded after its sweep), the sign-off runs of the three DAC blocks, and the two-core CI run recorded in the verification note
   * - 59
     - The project's ngspice runs took as many at a time as the machine has cores (os.cpu_count()), so CI confined to two of eight cores by taskset or a runner's cpuset started up to eight decks on two cores in the sizer and in each pytest worker. Eight copies of one linearity deck on two cores took 9.2 s to 9.7 s of CPU each, against 7.1 s to 7.4 s for two copies (build of 6c6e11f, run once outside CI).
     - low
     - ``huesteer.spice.workers`` takes the cores that the process may run on (its CPU affinity) unless HUESTEER_JOBS sets the count, and a HUESTEER_JOBS that is not a whole number of at least one is refused. signoff already runs as many decks as its affinity allows, but ``make signoff`` starts the four runs together, so on two cores eight decks still share them.
     - tests/test_spice_jobs.py (the affinity, a narrowed affinity, 1 and 3 from the environment, 0, -2, a word, an empty value and 1.5 refused)
   * - 60
     - T[k] or B[k] driven from logic on a lower supply leaves current on IOUTB and makes the unit inverters draw supply current.
     - medium
     - Datasheets and port tables give CMOS levels of VDD and call for level shifters.
     - tests/test_datasheet.py (test_input_levels)
   * - 61
     - The sign-off's DRC deck and Magic's rules leave out the enclosure of diffusion and tap by nsdm and psdm (n/psd.5a and 5b, 0.125 um), so a tap strip enclosed by 0.12 um on its inner side, in every unit, dummy and remote row, and a p+ strip of beta_reference whose implant ended flush with the tap passed sign-off.
     - medium
     - Every tap strip's implant runs 0.125 um past the tap on every free side. ``huesteer check-implants`` holds the n/psd rules that the deck leaves out on every cell, in ``make test``.
     - tests/test_check_implants.py (each rule at and just past its value, butting edges, bad inputs), tests/test_faults.py (short_tap_implant), the layout tests of every cell, block size and the reference, and ``make check-implants`` in CI
