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
     - tests/test_benches.py (stand-ins with both edges in both orders, late edges and missing nets fail); the half-step test on the schematic netlists, where fall_ns and settle_ns move under 5% and rise_ns, which settles in 0.6 ns without wiring, moves 13% and is a listed miss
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
     - The input check takes only the bits of the grid that is drawn (bits = 6) and names the grid when it refuses. The variants bring their own sizes.
     - tests/test_design.py (bits 5, 7 and 9 fail, tests/cases/design_bits_five.toml fails, the proof block passes)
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
