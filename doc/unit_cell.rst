Unit cell and remote bias
=========================

Each unit sinks one LSB. M_cs (gate VBN) sets the current and carries the matching area, M_cas (gate VBC) holds its drain still, and the steering pair sends the current to IOUT when T is high and to IOUTB when it is low. A local inverter makes the complement of T. The remote bias sits beside the array and turns two currents from the tree into VBN and VBC.

Every cell is named by its block. The cells of dac6_unary were named unit_cell, dummy_unit, remote_bias, remote_half and bias_tree until commit 42ef7a5, so the runs before it name them that way, and this note uses the new names throughout.

.. list-table:: dac6_unary_unit ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - T
     - in
     - steers the unit to IOUT when high
   * - VBN, VBC
     - in
     - current-source and cascode gates, from dac6_unary_remote
   * - IOUT, IOUTB
     - out
     - outputs, 0.8 V to 2.5 V
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, DAC ground

.. list-table:: dac6_unary_remote ports
   :header-rows: 1

   * - Port
     - Current
     - Function
   * - IBN
     - one unit current per stack (26 uA for the proof block's 26 stacks) in
     - feeds the full stacks of M_cs under M_cas; the node is VBN
   * - IBC
     - 2 unit currents (2 uA) in
     - feeds two halves of the VBC diode; the node is VBC
   * - VSS
     - 
     - DAC ground

M_cs is drawn as an even number of equal fingers, each a kit device of its own and at least the kit's minimum W. Every stack of the remote bias repeats the unit's fingers exactly, so the reference device matches the units' in W, L and finger count. The number of full stacks is a sizing value. The stacks are split into two point-symmetric halves of equal size beside the array, and IBN carries one unit current for each stack. The sizer writes both values into sizing.toml, and the schematic, layout and own Monte Carlo read them from there:

.. list-table:: Sizing values of the finger and stack counts
   :header-rows: 1

   * - Key
     - Value for the proof block
     - Rule
   * - [device.cs] fingers
     - 2
     - even, at least 2; w is the width of one finger
   * - [remote] copies
     - 26
     - even, at least 2; half of the stacks in each half of the remote bias
   * - [design] ibn
     - 26e-6 A
     - copies times lsb_current

The sizer takes the number of stacks from the full-scale spread of the bias tree (26 for the proof block, see Bias tree). A remote bias of 8 stacks was drawn first from the sizing of commit 41f487c edited by hand (copies = 8). It is clean in DRC and matches in LVS in ``signoff run signoff/dac6_unary.toml --only drc,lvs -v`` (dac6_unary_remote at 26 devices, dac6_unary at 467), and ``huesteer check-layout`` finds its 16 M_cs fingers centred on the array. tests/cases/sizing_eight_copies.toml holds that sizing for the tests.

The currents between the blocks are part of the interface. A remote bias fed with half of IBN would give a 0.5 uA LSB while every relative row still passed, so the sizer holds one unit's current to lsb_current within 2%, and sign-off holds the extracted unit to 1 uA within 2% (rows unit_current and unit_steering).

Sizing
------

``huesteer size designs/dac6_unary.toml`` sized the proof block as below. The sizes and margins are from that command's sizing_report.md.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Fingers
     - W of a finger (um)
     - L (um)
   * - M_cs (cs)
     - nfet
     - 2
     - 0.42
     - 4.27
   * - M_cas (cas)
     - nfet
     - 1
     - 0.84
     - 1
   * - switches (sw)
     - nfet
     - 1
     - 0.85
     - 0.5
   * - inverter (invn, invp)
     - nfet, pfet
     - 1
     - 0.42, 0.84
     - 0.5
   * - VBC diode halves (bc)
     - nfet
     - 1
     - 0.42
     - 9.68

We take the largest overdrive of M_cs that the stack can carry at 0.8 V, 0.35 V at tt. M_cs gets the area for matching as a whole (0.84/4.27 um) and is then split into two fingers of the kit's minimum W, so that a unit halved in W is one with half of its fingers. A single device halved to 0.42 um would not carry half a unit, because of the narrow-width shift (Specification faults, halved_unit). The cascode gets the shortest allowed L (1 um), because the g_ds/I_D tables put one unit's full-scale change at 0.11% to 0.20% over the output range with it. The switches are sized as triode switches for a drop of 5 mV at the lowest output and supply. The VBC diode is the one part that comes from a simulation rather than an equation. The sizer starts from V_TH,cas(V_SB = V_DS,cs) + V_OV,cas + V_DS,cs, then runs the remote stack and one unit at 24 diode lengths in one deck per corner and keeps the length that puts M_cs closest to the middle of its 150 mV to 200 mV window at every corner.

Before it writes anything, the sizer runs an operating point of the remote stack and one whole unit at the written sizes, at 3.0 V and IOUT = 0.8 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - M_cs above its edge (mV)
     - cascode above its edge (mV)
     - switch drop (mV)
     - unit current (uA)
     - full-scale change, 0.8 V to 2.5 V (%)
   * - tt
     - 173
     - 214
     - 4.19
     - 1.0004
     - 0.099
   * - ss_cold
     - 162
     - 285
     - 3.65
     - 1.0003
     - 0.086
   * - ff_hot
     - 195
     - 105
     - 5.08
     - 1.0005
     - 0.113

The edge is BSIM's vdsat. ff_hot leaves the cascode the least room.

Extracted unit
--------------

``signoff sim signoff/dac6_unary.toml unit`` runs benches/unit.sp on the extracted dac6_unary_unit and dac6_unary_remote (capacitance only) at the three corners, with IBN and IBC ideal and VDD at the corner's supply. ``python3 doc/unit_cell_iv.py`` then draws the output curves below from that run, on the build of commit 41f487c. The same figures came from the unit bench of ``signoff run signoff/dac6_unary.toml -v`` on that commit.

.. image:: unit_cell_iv.png

.. list-table::
   :header-rows: 1

   * - Corner
     - I(IOUT) at 1.65 V, T high (uA)
     - I(IOUTB) at 1.65 V, T low (uA)
     - change over 0.8 V to 2.5 V (%)
   * - tt
     - 1.0004
     - 1.0004
     - 0.110
   * - ss_cold
     - 1.0003
     - 1.0003
     - 0.086
   * - ff_hot
     - 1.0005
     - 1.0005
     - 0.130

The curves flatten near the top at tt and ss_cold, where the on switch saturates and takes up the rest of the output swing. The remote stack copies the unit's drain voltage onto its own M_cs, so the unit current stays within 0.05% of 1 uA at every corner.

Layout
------

``huesteer layout`` draws every device with Magic's generator and places and wires them with klayout.db. dac6_unary_unit is 11.44 um by 9.50 um (108.68 um² in sign-off's figure). VSS and VDD run along the bottom and top edges in metal 1, VBN and VBC cross in metal 2, and IOUT and IOUTB run up and down in metal 3, so the unit tiles into rows and columns. The p+ tap under the VSS rail and the n-well strip under the VDD rail tie the wells inside the cell. Units stacked in rows must be mirrored in alternate rows, because the n-well of one row would sit too close to the p-tap of the next (Magic's rule for MV diffusion in n-well to p-tap spacing). The two fingers of M_cs are stacked in y, and each finger's lower gate bar lies on the upper bar of the finger below, so the gates join without a strap. A met1 riser on each side joins the sources and the drains, 0.14 um clear of the gate bars. The remote bias is drawn as a cell dac6_unary_remote_half, which holds its share of the stacks side by side with one half of the VBC diode above them. dac6_unary places two of them turned by 180 degrees about the array centre, and the signed-off cell dac6_unary_remote places the two side by side (27.86 um by 64.60 um for the proof block's 26 stacks, the size in its LEF abstract, which the rebuilt check of ``signoff run signoff/dac6_unary.toml`` in the clean-clone CI run of commit 4969e0b held equal to the build's).

Both cells are clean in the kit's KLayout DRC deck and in Magic's full rules, match their xschem netlists in LVS, and go through extraction in ``signoff run signoff/dac6_unary.toml``. They also pass the implant rules that the deck leaves out (``huesteer check-implants``, design note Layout check, section Implant rules).

Corner crossings
----------------

The unit bench also ran once, outside CI, at the crossings that the specification's ranges allow, with ``signoff run signoff/crossings.toml --only spec -v`` on the extracted cells of the design before M_cs was split into fingers. No crossing comes near a limit. The crossings have not been run again on the finger design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, passives
     - I(IOUT) at 1.65 V (uA)
     - change over 0.8 V to 2.5 V (%)
   * - ss_cold_low
     - ss, 3.0 V, -40 C, high
     - 1.0003
     - 0.079
   * - ff_hot_low
     - ff, 3.0 V, 125 C, low
     - 1.0005
     - 0.124
   * - ff_hot_passives_high
     - ff, 3.6 V, 125 C, high
     - 1.0005
     - 0.142
   * - ss_cold_passives_low
     - ss, 3.0 V, -40 C, low
     - 1.0003
     - 0.079
   * - ss_hot
     - ss, 3.0 V, 125 C, high
     - 1.0003
     - 0.116
   * - ff_cold
     - ff, 3.6 V, -40 C, low
     - 1.0005
     - 0.141

The passives make no difference here, because the unit and the remote bias hold no resistor and the extraction is capacitance only. The tree and the array benches at the crossings are in doc/verification.rst.
