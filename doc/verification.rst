Verification of dac6_unary
==========================

Every bench instantiates the extracted bias_tree and the extracted dac6_unary together. The tree's ground VSSB is the bench's ground, the array's ground VSS is a separate source, and IREF (4 uA) is an ideal current from VDD in the benches only. The outputs are held at 1.65 V by ideal sources unless a bench sweeps them.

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

The cost of a sign-off run is held by counts, since its wall time moved by a factor of two between runs of the same decks on this machine. ``huesteer budget build/signoff/dac6_unary``, called by ``make signoff-study``, prints the number of ngspice runs in the sign-off run folder and reads the Newton iterations of every code of every linearity run from ngspice's own count. The deck sets a breakpoint after each code but the last (``stop after``), prints the running total of iterations (``rusage totiter``) before the sweep and at every pause, and resumes. Every code must converge in at most 25 iterations, and no gmin or source stepping may be noted after the first count. A log with other than 65 counts, a count that does not grow, or an unreadable line fails the check. Stepping of the seed operating point, which comes before the first count, is allowed. .ci/run prints the run count, CPU seconds and wall time of each block's ``signoff run`` (from /usr/bin/time).

The pauses leave the sweep itself unchanged. On the deck of ss_cold_sample_1 from the run of commit d72e5cc, run alone in HSPICE mode, the sweep with pauses gave the same 64 currents as the plain sweep (difference 0) and took 14.6 s of CPU against 16.4 s, both while the sign-off run shared the two cores. The codes took 13 to 16 iterations. A first version ran one DC analysis a code, which gives the same counts but took 35.1 s of CPU on the same deck. We take the extra time to be the temperature set-up that ngspice repeats at every analysis, for each device with its own mismatch. The first pause prints "doAnalyses: Too many iterations without convergence" in place of "pause requested". We take it to be the message left from the seed operating point, which falls back to gmin stepping, because code 0 took 13 iterations there as in a separate analysis of that code, and a code that had failed its Newton loop would show at least 50 (ngspice's itl2). The log of that run with pauses, and the title line of its deck, are kept as the case tests/cases/budget_run of tests/test_budget.py.

The measurements in the decks (DNL and INL from the sweep, the change percentages, the settling time of each edge, the bias kick, the supply current against the hand sum) are checked in tests/test_benches.py on ideal stand-ins whose figures are known by hand, including unequal values in both orders where a bench picks the larger side. The settling deck must fail on a stand-in whose edge settles late in its phase, whose IOUTB carries nothing, or which has no bias nets.

Results
-------

``taskset -c 4-5 signoff run signoff/dac6_unary.toml -v`` on the extracted netlists of commit 41f487c gave the figures below and ended SIGNOFF PASS. The dnl and inl rows are mean + 3 sigma over 30 fixed-seed mismatch samples at each corner, and dnl_nominal is the largest |DNL| without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dnl (LSB)
     - 0.5
     - see below
     -
     - 0.094 at the worst corner (ss_cold)
   * - inl (LSB)
     - 1
     - see below
     -
     - 0.326 at the worst corner (ss_cold)
   * - dnl_nominal (LSB), project row
     - 0.1
     - 5.4e-11
     - 2.5e-10
     - 7.6e-11
   * - unit_mismatch (%), stretch, sigma at tt
     -
     - 2.13
     -
     -
   * - fs_supply (%)
     - 1
     - 0.056
     - 0.063
     - 0.052
   * - fs_ground (%)
     - 1
     - 0.0011
     - 0.0012
     - 0.0010
   * - fs_compliance (%)
     - 1
     - 0.110
     - 0.086
     - 0.130
   * - full_scale (uA), project row
     - 61.74 to 64.26
     - 63.11
     - 63.06
     - 63.17
   * - static_current (% from the hand sum), project row
     - -5 to 5
     - 1.73
     - 1.50
     - 2.03
   * - area (um²), stretch
     - 
     - 16502
     -
     -

The supply current at full scale is the 4 uA of IREF plus the tree's branches by hand, 9 uA in that run and 15 uA since the tree was sized for matching. The array itself draws nothing static, so a dummy whose PMOS conducted would show as tens of uA. Settling is set by the rising edge, where the tail nodes of 63 units charge from the bias lines. It gates nothing. The settling rows are given in their own section below.

.. image:: dac6_unary_linearity.png

.. image:: dac6_unary_supply.png

.. image:: dac6_unary_compliance.png

``python3 doc/dac6_unary_benches.py`` draws these plots from the run folders of the same run.

The sizer predicted a unit sigma of 2.60% and mean + 3 sigma of 0.10 LSB (DNL) and 0.33 LSB (INL) at tt (``huesteer predict``). ``huesteer check-sigma --report build/signoff/dac6_unary/report.json`` on the same build compares the prediction with sign-off's unit_mismatch figure (2.13% against 2.56% for code 32 minus 31, ratio 0.83) and with our own Monte Carlo of 400 units of the schematic (2.38% against 2.60%, ratio 0.91). Both pass. The prediction takes gm/I_D of M_cs at V_DS = 1.65 V from the fitted tables (5.81 1/V), while each 0.42 um finger in the unit runs at 5.40 1/V (the single 0.84 um device ran at 5.64 1/V). Before M_cs was split into fingers the same comparison gave 2.57% against 2.56% and 2.24% against 2.60%.

Settling
--------

The settling bench holds code 63 for 1 us and code 0 for 1 us. Each edge is read on the output that carries the current after it, the rising edge on IOUT and the falling edge on IOUTB. The final value is that output's mean current over the last 200 ns of the phase, and one LSB is its swing over 63. The settled point is the last time the output is 0.5 LSB away from its final value. It must lie in the first half of the phase or the deck fails, so the final value is always read at least 300 ns after it. The deck integrates with Gear's method, because under trapezoidal integration I(Vout) alternates from one time point to the next after the edge and the figure moved with the time step.

The bench also prints the peak move of VBN (net ibn) and VBC (net ibc) from their values just before each edge. kick_vbn_mv and kick_vbc_mv take the larger edge of each line, and bias_kick_mv, the figure of the project's stretch row bias_kick, takes the larger line.

``signoff sim signoff/dac6_unary.toml settling`` on the extracted netlists of commit 0920d89 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - rise_ns, on IOUT
     - 273.9
     - 223.6
     - 336.7
   * - fall_ns, on IOUTB
     - 297.2
     - 245.2
     - 361.7
   * - settle_ns (row settling, stretch)
     - 297.2
     - 245.2
     - 361.7
   * - kick_vbn_mv
     - 145.4
     - 134.3
     - 155.1
   * - kick_vbc_mv
     - 314.9
     - 289.7
     - 336.8
   * - bias_kick_mv (row bias_kick, stretch)
     - 314.9
     - 289.7
     - 336.8

The falling edge is the slower one at every corner. The first bench, in the sign-off run of commit 5374d1a, read both edges on IOUT with trapezoidal integration and 500 ns phases, and gave 283 ns at tt, 241 ns at ss_cold and 389 ns at ff_hot. Its falling edge measured nothing, because IOUT carries no current at code 0. At ff_hot its final-value window began 11 ns after the settled point.

The slow settling comes from the bias lines, not from the units' tail nodes. The T tracks in met3 cross the met2 VBN and VBC rails of every row below their own, so a full-scale step couples charge onto both lines. The deck of the tt run above, run again with ngspice with its waveforms written out, shows VBN rising from 1.134 V to 1.264 V at the end of the rising edge (1.252 V 1 ns later) and VBC rising from 1.541 V to 1.820 V. The falling edge pulls them down to 0.989 V and 1.227 V. Every M_cs gate moves with VBN, so IOUT starts at 113 uA after the rising edge, and IOUTB is at 28 uA 2 ns after the falling edge, 35 LSB low. Both outputs recover as the two remote M_cs recharge the lines. The tail nodes (the common source of the steering pair) are within 6.5 mV of their final value 2 ns after either edge. On the schematic netlists, which have no wiring capacitance, the same bench settles in under 1 ns at tt. The layout of this run has no grounded shield between the T tracks and the bias lines.

Halving the time step to 0.05 ns moved rise_ns at tt from 273.864 ns to 273.867 ns, left fall_ns at 297.23 ns and moved the kicks by less than 1% (VBC 314.9 mV to 317.6 mV). That pair ran once, outside CI, with ngspice on the deck of the tt run above. tests/test_benches.py runs the same pair on the schematic netlists of the build at tt, in about 90 s on two cores. There fall_ns and settle_ns move by 2.6% (0.77 ns to 0.75 ns), but rise_ns moves by 13% (0.636 ns to 0.556 ns), six time steps after the edge, so that case is listed as an expected failure.

Full-scale spread
-----------------

The project row full_scale_spread holds fs_ua over the 30 linearity samples of each corner. With statistic = "3sigma" and both limits, sign-off forms mean - 3 sigma and mean + 3 sigma at each corner and holds the first against min = 59.85 uA and the second against max = 66.15 uA (a trial configuration under build/ with one bench and rows set just inside and just past either end showed this). ``signoff run signoff/dac6_unary.toml --only spec -v`` gave the figures below, all other rows passing. The rows above were not run again.

.. list-table:: full_scale_spread, mean - 3 sigma to mean + 3 sigma (uA)
   :header-rows: 1

   * - Build
     - tt
     - ss_cold
     - ff_hot
     - dnl, inl at the worst corner (LSB)
   * - first tree, commit 6ee6a39
     - 52.10 to 73.25
     - 50.35 to 74.77
     - 53.74 to 71.86
     - 0.114, 0.393
   * - tree sized for matching with N = 2, commit 9dcf2ab
     - 58.22 to 67.66
     - 57.34 to 68.43
     - 59.02 to 66.96
     - 0.105, 0.336

The row is open until the remote bias draws the N that the sizer picks (N = 20, predicted 3.6% at ss_cold). The bias tree note gives the prediction, its hand calculation and the comparison with our own Monte Carlo and with these samples (``huesteer check-spread``).

Planted faults
--------------

Signoff's faults check plants each fault in a copy of the project, rebuilds it and holds it against the row it must fail. All five were caught in the same run, in 54 s for the faults check.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure in the fault copy
   * - gate_voltage_tree
     - fs_ground
     - 6.24% at ss_cold (limit 1%)
   * - halved_unit
     - dnl_nominal
     - 0.494 LSB at ff_hot, 0.494 at tt and ss_cold (limit 0.1)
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

The supply, ground, compliance, tree and linearity benches also ran once, outside CI, at the crossings the specification's ranges allow, with ``signoff run signoff/crossings.toml --only spec -v``. Every row holds with the same room as at the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - fs_supply (%)
     - fs_ground (%)
     - fs_compliance (%)
     - full scale (uA)
     - IBN over VDD (%)
   * - ss, 3.0 V, -40 C, passives high
     - 0.062
     - 0.0011
     - 0.079
     - 63.06
     - 0.061
   * - ff, 3.0 V, 125 C, passives low
     - 0.052
     - 0.0012
     - 0.124
     - 63.14
     - 0.052
   * - ff, 3.6 V, 125 C, passives high
     - 0.052
     - 0.0010
     - 0.142
     - 63.17
     - 0.052
   * - ss, 3.0 V, -40 C, passives low
     - 0.062
     - 0.0011
     - 0.079
     - 63.06
     - 0.061
   * - ss, 3.0 V, 125 C, passives high
     - 0.053
     - 0.0011
     - 0.116
     - 63.10
     - 0.052
   * - ff, 3.6 V, -40 C, passives low
     - 0.063
     - 0.0012
     - 0.140
     - 63.14
     - 0.062

The linearity bench ran at the same crossings with 30 fixed-seed mismatch samples each, mean + 3 sigma:

.. list-table::
   :header-rows: 1

   * - Crossing
     - dnl (LSB)
     - inl (LSB)
   * - ss, 3.0 V, -40 C, passives high
     - 0.114
     - 0.393
   * - ff, 3.0 V, 125 C, passives low
     - 0.079
     - 0.274
   * - ff, 3.6 V, 125 C, passives high
     - 0.079
     - 0.274
   * - ss, 3.0 V, -40 C, passives low
     - 0.114
     - 0.393
   * - ss, 3.0 V, 125 C, passives high
     - 0.077
     - 0.268
   * - ff, 3.6 V, -40 C, passives low
     - 0.116
     - 0.400

Clean-clone run
---------------

``make`` and ``make test`` were run once from a clean clone of commit d72e5cc with an empty HOME, on two cores:

.. code-block:: sh

   git clone -q /work/wt/setup /tmp/fresh && cd /tmp/fresh
   HOME=$(mktemp -d) HUESTEER_JOBS=2 taskset -c 0-1 make
   HOME=... HUESTEER_JOBS=2 taskset -c 0-1 make test

The machine's python3 (3.11.7) has an editable install of the project and its packages from earlier CI runs, so it proves nothing by itself. ``make`` made build/venv from it without the system site-packages and installed the packages there. Afterwards the venv's sys.path held only /tmp/fresh/build/venv/lib/python3.11/site-packages. The clone had ../shared beside it as a link to the shared folder, for the lock check.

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
