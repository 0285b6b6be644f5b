Specification faults
====================

Two patches in tests/faults plant design errors that only the specification can see. Both leave the block clean in DRC and LVS, so the catch must come from a simulated row. Sign-off's faults check applies each patch to a copy of the project and its build, runs the entry's build command, extracts the copy and simulates the row that the entry names.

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
     - 0.0011%
     - 6.80%
   * - halved_unit
     - M_cs of the unit turned on at code 32 at half its width
     - dnl, at most 0.5 LSB
     - 0.10 LSB (predicted)
     - 0.60 LSB (estimated)

gate_voltage_tree
-----------------

In the design the tree sends currents, and the remote bias turns them into VBN and VBC on the array's own ground. The patch moves the remote bias into bias_tree instead, with its sources and bodies on VSSB, so the tree sends the diode voltages and the units on VSS see every ground offset as a change of V_GS. A 10 mV offset then moves full scale by about 2 x 10 mV / V_OV, which is 5.7% for the 0.35 V overdrive of M_cs.

The ports of both cells stay as they are, so the benches instantiate the faulty cells unchanged. The patch touches three writers:

- huesteer/schematic.py drops XBIAS from dac6_unary and adds it to bias_tree on IBN, IBC and VSSB.
- huesteer/array.py leaves the two remote halves out of dac6_unary. The met2 stubs that joined them to the VBN and VBC spines stay and end open.
- huesteer/tree_layout.py reads remote_bias.gds and places it 1 um below the implant of the tree's p+ ring. A met1 strap ties its VSS spine to the ring (VSSB), and its IBN and IBC rails run in met2 to the port trunks.

In the fault copy, ``signoff run --only drc,lvs`` passes. bias_tree matches with 30 devices (the tree's 24 and the remote bias's 6) and 5 ports, dac6_unary with 378 devices and 69 ports. ``signoff sim`` of the ground bench on the extracted copy gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - VSS +10 mV (%)
     - VSS -10 mV (%)
     - fs_ground (%)
   * - tt
     - -5.52
     - +5.67
     - 5.67
   * - ss_cold
     - -6.58
     - +6.80
     - 6.80
   * - ff_hot
     - -4.50
     - +4.60
     - 4.60

Full scale at tt is 63.11 uA in the same copy, so the row fails on the ground offset alone. We ran the faults check on a copy of signoff/dac6_unary.toml under another name, holding this entry alone:

.. code-block:: sh

   signoff run <copy of the configuration> --only faults -v -j 2

It printed ``pass gate_voltage_tree: caught by spec:fs_ground: 6.801227 % (at most 1) at ss_cold`` after 172 s. Of that, 156 s went to the specification on the clean copy (fs_ground 0.0011% at ss_cold) and 12 s to the fs_ground row of the fault copy.

halved_unit
-----------

The unit at code 32 is the one that T[31] drives, at order[31] of sizing.toml's [array] table (row 2, column 0 for the proof block). The patch adds a cell unit_half whose M_cs is 0.42/4.27 um instead of 0.84/4.27 um, and uses it for XU31 in the schematic and for that grid place in the layout. The variant is drawn from the full unit's geometry with the narrow device in M_cs's place, so its rails and tracks line up with its neighbours. The patch touches huesteer/schematic.py, huesteer/layout.py (an extra device size and the variant) and huesteer/array.py (one grid place).

In the fault copy, ``signoff run --only drc,lvs`` passes, with dac6_unary at 384 devices and 69 ports. Extraction gives one 0.42/4.27 um device, on the net xu31_ncs.

The narrow device does not carry exactly half a unit's current, because the kit's model does not scale the current with W alone at this width. It carries 0.523, 0.445 and 0.587 of a full unit at tt, ss_cold and ff_hot, from an operating point of the remote stack and both unit stacks at 1.65 V. With the endpoint LSB of (62 + r)/63 units, DNL at code 32 is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Half-unit current (units)
     - DNL at code 32, nominal (LSB)
     - Largest abs(DNL), mean + 3 sigma (LSB)
   * - tt
     - 0.523
     - -0.473
     - 0.531
   * - ss_cold
     - 0.445
     - -0.551
     - 0.601
   * - ff_hot
     - 0.587
     - -0.409
     - 0.474

The last column takes a unit sigma of 2.60% (``huesteer predict``, tt) at every corner and 3.68% for the half unit, whose area is halved, in 20,000 draws. The linearity bench on the extracted copy without mismatch (``signoff sim`` with ``--samples 0``) printed the same nominal values, 0.473, 0.551 and 0.409 LSB, in 85 s for the three corners. The dnl row should therefore fail at tt and ss_cold and pass at ff_hot, which is enough to catch the fault.

Its entry stays commented out in signoff/dac6_unary.toml, because the linearity bench is not in the configuration yet, and the fault keeps its row in signoff/pending until the faults check has caught it.

Tests
-----

tests/test_faults.py checks that both patches apply to the current tree, then builds a patched copy of the package from tests/cases/tree_sizing.toml (5 s). For gate_voltage_tree it checks that XBIAS is on VSSB inside bias_tree, in the netlist and the GDS, and that dac6_unary holds no remote bias. For halved_unit it checks that XU31 alone is unit_half with W = 0.42 um and that the one unit_half in the GDS lies over the track labelled T[31].
