Mismatch fit of the g5v0d10v5 devices
=====================================

The sizer predicts the spread of one unit current from a matching model of the form

    sigma^2(dI/I) W L = (gm/I_D)^2 A_VT^2 + A_beta^2

which we fit to Monte Carlo runs of pairs of identical devices in ngspice. ``huesteer fit --mismatch`` runs the pairs, adds ``[mismatch.nfet]`` and ``[mismatch.pfet]`` to ``models/g5v0d10v5.toml`` and draws the plot below. Every number in this section comes from one run of that command with ``HUESTEER_JOBS=2``, which took 54 s on two ngspice processes in the last run (38 s on a quieter machine).

Convention
----------

A_VT and A_beta are per pair. A_VT is the sigma of the threshold difference between two devices times sqrt(W L), so one device has A_VT / sqrt(2), and the threshold of one device spreads by

    sigma_VT = A_VT,pair / sqrt(2 W L)

The kit declares its matching constant per device (sw_mm_vth0 of each model, 8.2 mV um for the nfet and 12 mV um for the pfet), so it must be compared with A_VT / sqrt(2).

Pairs
-----

One deck per device holds every pair, so the models load twice in all. Both decks use the kit's tt_mm section at the tt corner (27 C) with ``.option seed=4711``. The statistical section draws a threshold shift of sw_mm_vth0 / sqrt(W L) for every instance, so each pair is an independent sample.

* Geometries: W/L = 0.84/1, 0.84/4, 2/4 and 4/8 um.
* Overdrives: 0.05, 0.15, 0.3 and 0.5 V above the extrapolated threshold of the DC tables at each length.
* 200 pairs at each of the 16 points, at V_DS = 1.65 V with source and bulk at ground (magnitudes for the pfet).

Each device has its own zero-volt drain source, and the currents are read from one ``print all`` after the operating point. dI/I of a pair is the difference of its two currents over their mean. gm/I_D at each point is taken from the device probes of the first 20 pairs. It agrees with the DC tables at the same current density within 2.1% at W = 0.84 um, and within 3.3% at the wider devices, whose width the tables do not cover.

The line is fitted by weighted least squares, each point weighted by the inverse variance of a sample variance (2 sigma^4 / (n - 1)) taken from the fitted line. The intervals are 95% percentile intervals from 1000 bootstrap draws (seed 17) in which the pairs at every point are drawn again with replacement.

Results
-------

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT per pair (mV um)
     - A_VT per device (mV um)
     - Kit, per device (mV um)
     - A_beta per pair (% um)
   * - nfet
     - 11.80 (11.35 to 12.16)
     - 8.34 (8.03 to 8.60)
     - 8.2
     - -1.2 (-2.0 to +1.0)
   * - pfet
     - 17.15 (16.55 to 17.64)
     - 12.13 (11.70 to 12.47)
     - 12.0
     - +2.2 (-1.5 to +3.5)

A negative A_beta is the signed root of a negative intercept. The fitted per-device A_VT lies within 2% of the kit's value for both devices, and the kit's value is inside both intervals.

The kit models only a threshold shift for these devices. Its mismatch term enters the device through delvto alone, and no mobility or beta term is drawn. A_beta should therefore come out near zero, and it does. Both intervals contain zero, and even at the smallest gm/I_D of the fit (about 4 1/V) the intercept is only 7% (nfet) and 11% (pfet) of the threshold term in variance. We keep the fitted A_beta in the prediction because it costs nothing, but it carries no physics of the kit.

.. figure:: fit_mismatch.png

   sigma^2(dI/I) W L against (gm/I_D)^2, with 95% bootstrap intervals, the fitted line and the kit's declared value as a pair (``huesteer fit --mismatch``).

Unit sigma in the sizer
-----------------------

The sizer reads A_VT and A_beta of the nfet and predicts the relative sigma of one unit current from M_cs alone:

    sigma_u = sqrt((gm/I_D)^2 A_VT^2 + A_beta^2) / sqrt(2 W L)

with gm/I_D from the DC tables at tt and the unit's current density. The cascode and the switch add little, because the cascode's own mismatch reaches the output only through g_ds of M_cs. When the design sets ``target_sigma``, the sizer grows W and L of M_cs together, which keeps the current density and so V_OV, to the narrowest width on the 0.01 um grid that meets it. Each candidate M_cs is grown before its headroom is judged, because a longer device at the same density has a slightly higher saturation voltage.

The target of the proof block follows from the linearity rows of the specification with 30% margin, 0.7 LSB for the largest |INL| and 0.35 LSB for the largest |DNL|, both at mean + 3 sigma. ``huesteer predict`` finds the largest unit sigma that meets both through the switching order of the 9 by 7 array. INL binds at 5.57%, where DNL sits at 0.21 LSB, and ``designs/dac6_unary.toml`` carries ``target_sigma = 0.0557``.

Prediction for the proof block
------------------------------

``huesteer size designs/dac6_unary.toml`` keeps M_cs at 0.84/4.27 um (V_OV = 0.35 V), because its predicted unit sigma of 2.60% is well inside the target. ``huesteer predict`` then draws 10,000 arrays (seed 2718) with independent unit errors and no gradient:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Design target
     - Limit
   * - Largest |DNL| (LSB)
     - 0.067
     - 0.011
     - 0.100
     - 0.35
     - 0.5
   * - Largest |INL| (LSB)
     - 0.164
     - 0.054
     - 0.327
     - 0.7
     - 1.0

INL and DNL use the endpoint line and the endpoint LSB over all 64 codes. The error of code 32 minus code 31, the unit_mismatch statistic of the specification, has a sigma of 2.56% of the mean LSB. The prediction can add a linear or quadratic gradient over the grid for studies, and the default is none.

Checks
------

``huesteer check-sigma`` writes the unit_cell and remote_bias netlists from the sizing with the schematic writer, and runs one tt_mm deck (seed 1301) with one remote bias, IBN = IBC = 2 uA from ideal sources, and 400 unit cells with T high and IOUT at 1.65 V. It passes when the sigma of the unit currents lies within 15% of the prediction. For the proof block it measured 2.24% against 2.60%, a ratio of 0.861, which passes close to the lower limit. The 95% interval of a sigma from 400 samples is about 7% wide either way. Part of the gap is the prediction's own. It takes gm/I_D at V_DS = 1.65 V from the tables (5.81 1/V), while M_cs in the unit sits about 0.46 V above ground, and the check prints 5.64 1/V for the first unit's M_cs. The prediction is therefore a few percent high, which is on the safe side for sizing.

With ``--report``, the check also compares the unit_mismatch figure of a sign-off report with the prediction and passes within a factor of 1.5 either way. A missing report, spec check or figure fails. This part has not been run on a real report, because sign-off has no linearity bench yet, and ``huesteer check-sigma --report build/signoff/dac6_unary/report.json`` fails for that reason.

``python3 -m pytest tests/test_mismatch.py tests/test_predict.py tests/test_check_sigma.py`` takes about 20 s and covers the following:

* The committed per-device A_VT against the kit's sw_mm_vth0 within 15%, and both A_beta intervals containing zero.
* A reduced live fit (nfet, 30 pairs, two geometries and two overdrives), which must land within 40% of the kit and leave the DC tables alone. A DC re-fit keeps the mismatch tables.
* The fit on synthetic pairs of known A_VT and A_beta, and the unit sigma against gm/I_D times the kit's 8.2 mV um over sqrt(W L) within 5%.
* The mean largest |INL| against the Brownian bridge, E[max |B|] = sqrt(pi/2) ln 2 sigma_u sqrt(N), within 12%. The 63 discrete steps read 8% low.
* The mean largest |DNL| against the expected largest of 63 normal magnitudes, integrated numerically, within 3%. Linear and quadratic gradients are checked against closed forms on a line of units.
* The judgement of check-sigma just inside and just past 15% and a factor of 1.5, with the prediction above and below the measurement, and failures on a missing, garbled or incomplete report or sizing.
* One live run of check-sigma on the provisional sizing with the proof block's M_cs.
