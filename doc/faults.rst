Specification faults
====================

Two patches in tests/faults plant design errors that only the specification can see. Both leave the block clean in DRC and LVS, so the catch must come from a simulated row. Sign-off's faults check applies each patch to a copy of the project and its build, runs the entry's build command, extracts the copy and simulates the row that the entry names.

The figures below are from the clean-clone CI run of commit 5e71560, which ended SIGNOFF PASS. Its faults check caught all five faults in 36 s, against 551 s in the CI run of 87a1988, where halved_unit was held against the 90 samples of dnl. The clean figures came from the same run's specification check. The same figures, bar the last digit, came from ``taskset -c 4-5 signoff run signoff/dac6_unary.toml -v`` on commit 41f487c, whose remote bias held two copies (54 s for the faults check on two cores).

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted error
     - Row
     - Clean (worst corner)
     - With the fault (worst corner)
   * - gate_voltage_tree
     - VBN and VBC made at VSSB in the tree, remote diodes removed from the array
     - fs_ground, at most 1%
     - 0.0012% (ss_cold)
     - 6.24% (ss_cold)
   * - halved_unit
     - the unit turned on at code 32 keeps one half of its M_cs fingers
     - dnl_nominal, at most 0.1 LSB
     - 1.7e-10 LSB (ss_cold)
     - 0.494 LSB (ff_hot, 0.494 at tt and ss_cold)

gate_voltage_tree
-----------------

In the design the tree sends currents, and the remote bias turns them into VBN and VBC on the array's own ground. The patch moves the remote bias into dac6_unary_tree instead, with its sources and bodies on VSSB, so the tree sends the diode voltages and the units on VSS see every ground offset as a change of V_GS. A 10 mV offset then moves full scale by about 2 x 10 mV / V_OV, which is 5.7% for the 0.35 V overdrive of M_cs.

The ports of both cells stay as they are, so the benches instantiate the faulty cells unchanged. The patch touches three writers:

- huesteer/schematic.py drops XBIAS from dac6_unary and adds it to dac6_unary_tree on IBN, IBC and VSSB.
- huesteer/array.py leaves the two remote halves out of dac6_unary. The met2 stubs that joined them to the VBN and VBC spines stay and end open.
- huesteer/tree_layout.py reads the remote bias cell's GDS (dac6_unary_remote.gds) and places it 1 um below the implant of the tree's p+ ring. A met1 strap ties its VSS spine to the ring (VSSB), and its IBN and IBC rails run in met2 to the port trunks.

In the fault copy, ``signoff run --only drc,lvs`` passes. dac6_unary_tree matches with 32 devices (the tree's 24 and the remote bias's 8) and 5 ports, dac6_unary with 441 devices and 69 ports. The ground bench of the faults check on the extracted copy printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - VSS +10 mV (%)
     - VSS -10 mV (%)
     - fs_ground (%)
   * - tt
     - -5.41
     - +5.56
     - 5.56
   * - ss_cold
     - -6.05
     - +6.24
     - 6.24
   * - ff_hot
     - -4.66
     - +4.77
     - 4.77

The row fails on the ground offset alone, at every corner.

halved_unit
-----------

M_cs is drawn as two equal fingers of 0.42/4.27 um, each a kit device of its own, in every unit and in every stack of the remote bias. The unit at code 32 is the one that T[31] drives, at order[31] of sizing.toml's [array] table (row 2, column 0 for the proof block). The patch adds a cell unit_half that keeps one of the two fingers, and uses it for XU31 in the schematic and for that grid place in the layout. The variant is drawn in the full unit's rows with the upper finger left out, so its rails and tracks line up with its neighbours. The patch touches huesteer/schematic.py, huesteer/layout.py (the variant) and huesteer/array.py (one grid place).

In the fault copy, ``signoff run --only drc,lvs,pex`` passes, with dac6_unary at 448 devices (449 in the design) and 69 ports.

A first version of this fault halved a single 0.84 um M_cs to 0.42 um. At the kit's minimum W the model's narrow-width shift changes the current per unit W, so the narrow device carried 0.45 to 0.59 of a unit over the corners and the dnl row failed at ss_cold only. A finger is the units' own device at the units' own V_GS, so half of the fingers carry half of the current at every corner. ``python3 doc/half_unit_current.py`` on the build of commit 41f487c runs an operating point of the remote bias with one full unit and one reduced unit at 1.65 V, once with the fingers and once with the old single device:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full unit (uA)
     - One of two fingers (units)
     - Single 0.42 um device on a 0.84 um reference (units)
     - dnl_nominal in the fault copy (LSB)
   * - tt
     - 1.0004
     - 0.5020
     - 0.5229
     - 0.4940
   * - ss_cold
     - 1.0003
     - 0.5020
     - 0.4451
     - 0.4940
   * - ff_hot
     - 1.0005
     - 0.5018
     - 0.5871
     - 0.4942

The half unit sits about 0.4% above one half, because its cascode carries half the current at a smaller V_GS and so leaves the finger a higher drain voltage (0.495 V against 0.457 V at tt). With the endpoint LSB of (62 + r)/63 units, a half unit of r units gives DNL = 63 r / (62 + r) - 1 at code 32, which is -0.4940 for r = 0.5020 and -0.4942 for r = 0.5018. The linearity bench printed 0.4940, 0.4940 and 0.4942 LSB without mismatch, in agreement to the fourth digit.

The fault fails the project's own row dnl_nominal, the largest |DNL| at every corner without mismatch, with a limit of 0.1 LSB. The clean design gives below 1e-9 LSB there. The row costs three linearity runs, where the specification's dnl row runs 90 mismatch samples. The huesteer sizer architecture note (Verification) records 782 s for the faults check that held halved_unit against dnl, 543 s of it on those samples.

Tests
-----

tests/test_faults.py checks that every patch in tests/faults applies to the current tree, then builds a patched copy of the package from tests/cases/tree_sizing.toml (5 s). For gate_voltage_tree it checks that XBIAS is on VSSB inside dac6_unary_tree, in the netlist and the GDS, and that dac6_unary holds no remote bias. For halved_unit it checks that XU31 alone is unit_half, that unit_half holds XMCSF1 alone where dac6_unary_unit holds XMCSF1 and XMCSF2 at the same finger width, that the other devices of both cells are the same, and that in the GDS the one unit_half lies over the track labelled T[31] and draws one finger where dac6_unary_unit and the dummies draw two.
