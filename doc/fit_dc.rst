DC fit of the g5v0d10v5 devices
===============================

The sizer does not use the BSIM equations directly. It reads tables of threshold, effective mu C_ox, overdrive, saturation voltage, gm/I_D and g_ds/I_D that we extract from ngspice DC sweeps of sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 at the three specification corners (tt, ss_cold and ff_hot). ``huesteer fit --dc`` runs the sweeps, writes ``models/g5v0d10v5.toml`` and draws the plots below. Every number and figure in this note comes from one run of that command with ``HUESTEER_JOBS=2``, which took about 15 s on two ngspice processes.

Sweeps
------

One deck per device and corner holds every instance, so the models load six times in all. Every device has W = 0.84 um, nf = 1, and one of eleven lengths from 0.5 um to 16 um (0.5, 0.7, 1, 1.5, 2, 3, 4, 6, 8, 12 and 16 um). PMOS voltages and currents are reported as magnitudes.

* Transfer. V_GS is swept from 0 to 4 V in 10 mV steps at V_DS = 1.65 V, with the bulk at V_SB = 0, 0.15, 0.3, 0.45 and 0.6 V. I_D, gm and BSIM's vdsat are read from the device probes.
* Unit bias. For each length the gate voltage that gives 1 uA at V_DS = 1.65 V and V_SB = 0 is taken from the transfer sweep and then refined by three Newton steps on operating points. The bias is accepted only within 0.1% of 1 uA.
* Output. At that gate voltage V_DS is swept from 0.1 V to 2.5 V in 5 mV steps and g_ds is read from the probe. The table keeps 25 mV spacing from 0.1 V to 0.7 V, where g_ds changes fastest, and 100 mV spacing above.

The threshold is the extrapolated one. A line is fitted to sqrt(I_D) against V_GS over the overdrive window from 0.3 V to 0.7 V above its own intercept, and the window is moved until the intercept settles to 1 uV. The same line gives the effective mu C_ox as 2 (slope)^2 / (W/L). Because the fit is made in saturation at V_DS = 1.65 V, the threshold includes the DIBL shift at that drain voltage and the mu C_ox includes channel-length modulation.

Overdrive, vdsat and gm/I_D are tabulated against the current density I_D/(W/L) at V_SB = 0 and V_DS = 1.65 V, from 10 nA to 40 uA for the nfet and from 10 nA to 10 uA for the pfet, five points a decade. The upper ends keep vdsat at least 0.25 V below V_DS at every length and corner, and the fit fails if a re-run breaks that.

Threshold and mu C_ox
---------------------

Extrapolated threshold at V_SB = 0 and effective mu C_ox:

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - V_TH at L = 0.5 / 1 / 4 / 16 um (V)
     - mu C_ox at L = 0.5 / 1 / 4 / 16 um (uA/V^2)
   * - nfet
     - tt
     - 0.693 / 0.756 / 0.776 / 0.779
     - 100 / 90 / 82 / 80
   * - nfet
     - ss_cold
     - 0.826 / 0.877 / 0.894 / 0.896
     - 117 / 118 / 116 / 116
   * - nfet
     - ff_hot
     - 0.514 / 0.588 / 0.610 / 0.614
     - 79 / 64 / 54 / 52
   * - pfet
     - tt
     - 0.766 / 0.858 / 0.897 / 0.906
     - 36 / 33 / 29 / 27
   * - pfet
     - ss_cold
     - 0.961 / 1.031 / 1.057 / 1.062
     - 41 / 39 / 35 / 35
   * - pfet
     - ff_hot
     - 0.522 / 0.638 / 0.695 / 0.707
     - 31 / 27 / 24 / 22

The cold corner has the highest mu C_ox although it is the slow process, because the mobility gain at -40 C outweighs the process shift. Note that the extrapolated threshold of the nfet at tt and L = 4 um (0.776 V) is about 30 mV below the vth that BSIM reports for the same device at 1 uA (0.807 V from the device probe, at V_DS = 0.1 V and at 1.65 V alike), because the two are defined differently. The sizer must take the threshold and the overdrive from the same table, never one of them from elsewhere. The 0.84/4 nfet carries 1 uA at V_GS = 1.117 V at tt.

Body effect
-----------

Threshold rise from V_SB = 0 to 0.6 V:

.. list-table::
   :header-rows: 1

   * - Device
     - tt, L = 1 / 4 / 16 um (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - nfet
     - 199 / 220 / 225
     - 195 / 217 / 222
     - 205 / 226 / 231
   * - pfet
     - 170 / 179 / 179
     - 173 / 181 / 180
     - 164 / 173 / 173

.. figure:: fit_dc_vth.png

   Extrapolated threshold against V_SB per length (``huesteer fit --dc``).

Output conductance at the unit current
--------------------------------------

g_ds/I_D at 1 uA, in 1/V, near the saturation edge and at mid-rail:

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - L = 1 um at V_DS = 0.3 / 0.6 / 1.65 V
     - L = 4 um
     - L = 16 um
   * - nfet
     - tt
     - 0.366 / 0.150 / 0.0563
     - 0.591 / 0.0481 / 0.00872
     - 1.97 / 0.175 / 0.00364
   * - nfet
     - ss_cold
     - 0.369 / 0.155 / 0.0577
     - 0.410 / 0.0378 / 0.00693
     - 1.65 / 0.0961 / 0.00298
   * - nfet
     - ff_hot
     - 0.375 / 0.142 / 0.0544
     - 0.911 / 0.0615 / 0.0102
     - 2.28 / 0.365 / 0.00450
   * - pfet
     - tt
     - 0.393 / 0.155 / 0.0629
     - 1.74 / 0.0690 / 0.0150
     - 2.72 / 0.911 / 0.00680
   * - pfet
     - ss_cold
     - 0.353 / 0.154 / 0.0638
     - 1.42 / 0.0510 / 0.0152
     - 2.60 / 0.727 / 0.00729
   * - pfet
     - ff_hot
     - 0.513 / 0.159 / 0.0622
     - 2.03 / 0.134 / 0.0161
     - 2.82 / 1.06 / 0.00722

At L = 1 um the device at 1 uA is in moderate inversion (vdsat about 0.12 V at tt), and g_ds/I_D at 0.3 V is six to eight times its mid-rail value. At L = 4 um the 0.84 um wide device needs about 0.34 V of overdrive for 1 uA, so 0.3 V sits just above its edge and the ratio grows to 60 to 130. A long unit device with a narrow width therefore needs more headroom than its mid-rail g_ds suggests, and the sizer must read g_ds/I_D at the V_DS it actually assigns.

.. figure:: fit_dc_gds.png

   g_ds/I_D against V_DS at the unit current per length (``huesteer fit --dc``).

.. figure:: fit_dc_gmid.png

   gm/I_D against I_D/(W/L) at tt (``huesteer fit --dc``).

Checks
------

``python3 -m pytest tests/test_fit.py tests/test_models.py`` runs a reduced fit (nfet, tt, L = 4 um) and compares it with hand calculations on the same sweep:

* Threshold and mu C_ox against a line through two points of sqrt(I_D) at 0.3 V and 0.7 V overdrive, within 10 mV and 5%.
* gm/I_D at 1 uA against the slope of ln(I_D) between neighbouring gate steps, within 3%.
* g_ds/I_D at 0.3 V and 1.65 V against the slope of the output current, within 3%.
* Overdrive at 1 uA against the gate voltage read off the transfer sweep, within 5 mV.

Against the committed tables, V_TH plus the overdrive at the unit density must give the gate voltage of the separate operating-point search within 5 mV at both devices and all three corners, and vdsat must lie between 0.5 and 0.95 times the overdrive in strong inversion at L = 8 um.
