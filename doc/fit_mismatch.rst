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

The kit models only a threshold shift for these devices. Its mismatch term enters the device through delvto alone, and no mobility or beta term is drawn. A_beta should therefore come out near zero, and it does. Both intervals contain zero, and even at the smallest gm/I_D of the fit (about 4 1/V) the intercept is only 7% (nfet) and 11% (pfet) of the threshold term in variance. A negative intercept is therefore taken as zero in every prediction, and a positive one is kept.

.. figure:: fit_mismatch.png

   sigma^2(dI/I) W L against (gm/I_D)^2, with 95% bootstrap intervals, the fitted line and the kit's declared value as a pair (``huesteer fit --mismatch``).

Unit sigma in the sizer
-----------------------

The sizer reads A_VT and A_beta of the nfet and predicts the relative sigma of one unit current from M_cs alone:

    sigma_u = sqrt((gm/I_D)^2 A_VT^2 + max(A_beta, 0)^2) / sqrt(2 W L)

with gm/I_D from the DC tables at tt and the unit's current density, and W the width of both fingers together. The nfet's intercept is negative (A_beta = -0.01245 um), so the prediction is the threshold term alone. The full-scale spread of the bias tree uses the same function (``device_sigma`` in huesteer/fullscale.py). The cascode and the switch add little, because the cascode's own mismatch reaches the output only through g_ds of M_cs. When the design sets ``target_sigma``, the sizer grows W and L of M_cs together, which keeps the current density and so V_OV, to the narrowest width on the 0.01 um grid that meets it. Each candidate M_cs is grown before its headroom is judged, because a longer device at the same density has a slightly higher saturation voltage.

The target of the proof block follows from the linearity rows of the specification with 30% margin, 0.7 LSB for the largest |INL| and 0.35 LSB for the largest |DNL|, both at mean + 3 sigma. ``huesteer predict`` finds the largest unit sigma that meets both through the switching order of the 9 by 7 array. INL binds at 5.57%, where DNL sits at 0.21 LSB, and ``designs/dac6_unary.toml`` carries ``target_sigma = 0.0557``.

Prediction for the proof block
------------------------------

``huesteer size designs/dac6_unary.toml`` keeps M_cs at 0.84/4.27 um in total (two fingers of 0.42/4.27 um, V_OV = 0.35 V), because its predicted unit sigma of 2.56% is well inside the target. ``huesteer predict`` then draws 10,000 arrays (seed 2718) with independent unit errors and no gradient:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Design target
     - Limit
   * - Largest |DNL| (LSB)
     - 0.066
     - 0.011
     - 0.098
     - 0.35
     - 0.5
   * - Largest |INL| (LSB)
     - 0.162
     - 0.053
     - 0.322
     - 0.7
     - 1.0

INL and DNL use the endpoint line and the endpoint LSB over all 64 codes. The error of code 32 minus code 31, the unit_mismatch statistic of the specification, has a sigma of 2.52% of the mean LSB. The prediction can add a linear or quadratic gradient over the grid for studies, and the default is none.

Checks
------

The table prediction takes gm/I_D at V_DS = 1.65 V and at the density of a wide device. In the unit, M_cs sits under its cascode about half a volt above ground, and each 0.42 um finger runs at a lower gm/I_D than the tables give (5.45 against 5.81 1/V at tt). ``huesteer check-sigma`` therefore predicts the unit sigma at every corner from the same formula with gm/I_D of one finger read from a nominal operating point of one unit cell on its remote bias, written from the sizing by the schematic writer, with IBN and IBC from ideal sources and IOUT at 1.65 V. Its checks are described in verification.rst.

``python3 -m pytest tests/test_mismatch.py tests/test_predict.py tests/test_check_sigma.py`` takes about 50 s on two cores and covers the following:

* The committed per-device A_VT against the kit's sw_mm_vth0 within 15%, and both A_beta intervals containing zero.
* A reduced live fit (nfet, 30 pairs, two geometries and two overdrives), which must land within 40% of the kit and leave the DC tables alone. A DC re-fit keeps the mismatch tables.
* The fit on synthetic pairs of known A_VT and A_beta, and the unit sigma against gm/I_D times the kit's 8.2 mV um over sqrt(W L) within 5%.
* The mean largest |INL| against the Brownian bridge, E[max |B|] = sqrt(pi/2) ln 2 sigma_u sqrt(N), within 12%. The 63 discrete steps read 8% low.
* The mean largest |DNL| against the expected largest of 63 normal magnitudes, integrated numerically, within 3%. Linear and quadratic gradients are checked against closed forms on a line of units.
* The unit sigma by hand from 5.40 1/V and the per-pair A_VT, without the negative intercept, and a positive intercept still counted.
* The judgement of check-sigma just inside and just past 15%, a factor of 1.5 and 10% (at each corner), with the prediction above and below the measurement, the worst corner picked with unequal corners in both orders, and failures on a missing, garbled or incomplete report, sizing or run folder.
* The pooled sigma by hand on two short samples and on a trimmed copy of three samples a corner of a sign-off run (tests/cases/check_sigma_run), and with 2,000 synthetic samples, where dividing by 63 instead of 62 steps a sample would read 0.8% low.
* One live run of check-sigma on the provisional sizing with the proof block's M_cs, and the nominal operating points at every corner, where gm/I_D must fall from ss_cold through tt to ff_hot.
