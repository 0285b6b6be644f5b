Views
=====

LEF abstracts
-------------

Every cell that a block's sign-off configuration lists (the block, its unit, its remote bias and its tree) has a LEF abstract in lef/CELL.lef. ``huesteer lef signoff/BLOCK.toml`` writes them into build/lef from build/gds/CELL.gds, and ``make lef``, which ``make`` runs after the layouts, does this for every signed-off block. The committed copies in lef/ begin with a comment line that names the generator and the GDS it read.

Each macro is CLASS BLOCK with its origin at the lower left corner of the layout, and its SIZE is the bounding box of every layer of the top cell. Every port of the cell's [[cell]] entry becomes a PIN. Its shapes are the merged pieces of metal under each of the port's labels in the top cell, on the layer that carries the label (purpose 5 of li1 and met1 to met5). All other metal on li1 and met1 to met5, with the pin shapes cut out, goes into OBS, so every piece of metal lies under a PIN or an OBS. Shapes are written as rectangles, on the layer names of the kit's tech LEF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - T, T[k], B[k], VBN, VBC, IREF
     - INPUT
     - SIGNAL
   * - IBN, IBC of a tree
     - OUTPUT
     - SIGNAL
   * - IBN, IBC of a block or remote bias
     - INPUT
     - SIGNAL
   * - IOUT, IOUTB
     - OUTPUT
     - SIGNAL
   * - VDD
     - INOUT
     - POWER
   * - VSS, VSSB
     - INOUT
     - GROUND

The generator stops with a message on a missing or unreadable GDS, a missing cell, a port with no label, a label with no metal under it, a port whose direction it does not know and a cell that does not start at its origin. tests/test_lef.py covers each of these, and reads back the size, the directions and uses, and the pin and obstruction rectangles of a small cell that the test draws.

Each block's configuration names lef/{cell}.lef in its [library] table, so sign-off's lef check judges all four cells, and a [[rebuilt]] entry holds lef/BLOCK*.lef equal to build/lef/BLOCK*.lef. On the build of commit 13af0cf, ``signoff run signoff/BLOCK.toml --only lef,rebuilt -v`` passed for all three blocks, with 12 of 12 lef items (size, pins and metal cover of each cell) and 4 of 4 rebuilt items each. The whole ``signoff run signoff/BLOCK.toml -v`` of each block, one after another on two cores with the code of commit 62a633e, ended in SIGNOFF PASS with both checks in it.

.. list-table::
   :header-rows: 1

   * - Cell
     - dac6_unary (um)
     - dac6_binary (um)
     - dac6_segmented (um)
   * - block
     - 172.50 x 97.70
     - 217.46 x 106.11
     - 177.56 x 105.53
   * - unit
     - 11.44 x 9.50
     - 15.24 x 9.99
     - 11.90 x 9.57
   * - remote bias
     - 27.86 x 64.60
     - 31.02 x 71.10
     - 27.86 x 65.64
   * - tree
     - 155.25 x 122.10
     - 143.17 x 122.80
     - 149.17 x 121.05

Limits of the abstracts:

- A pin holds only the metal of its labelled layer. The rest of its net, such as the met1 under a met2 pin, lies under OBS, so a router reaches each pin on its labelled layer only.
- OBS follows the drawn metal, so the gaps between wires, and all of met5, stay open to a router. A wire routed over the array can couple onto VBN and VBC, which the benches do not see.
- No antenna figures are written, because sign-off does not check antennas.

Datasheets
----------

doc/datasheet/BLOCK.rst is the datasheet of each signed-off block. A DAC's datasheet covers its bias tree and unit cell too. It holds a short description, the ports, the operating conditions and corners, the characteristics with the least, tt and greatest figure over the corners against each row's limit, the plots, and the printed output of the project's own checks on the same run. It names the run and commit that made every figure.

The plots of a DAC block are DNL and INL per code, full scale against VDD and against the output voltage, the settling waveform of the full-scale steps (and of the worst code step of a grouped block) at every corner with its error in LSB, and the layout. Those of beta_reference are IREF against VDD, full scale against VDD and against the output voltage with the reference feeding the tree, IREF in its four start-up benches at every corner, and the layout. The own checks of a DAC block are those of ``make signoff-study`` (budget, check-sigma, coupling, check-spread and step-check), and those of beta_reference are the sizer's prediction against its ngspice operating points and ``huesteer reference check-dac``. Each keeps its output in build/NAME/study.

A datasheet can't be rebuilt from a fresh sign-off run, because it names the run it came from. It is written instead from committed copies of that run in doc/datasheet/runs/BLOCK:

- table.md and values.csv of sign-off's spec folder
- the block's design input, sign-off configuration and limits, as the run had them
- the curve files of the linearity bench at tt (the nominal run and every mismatch sample), of the supply and compliance benches and, for the reference, of IREF against VDD, at every corner, a few kilobytes each
- the kept output of every own check
- run.toml with the run's name, commit and verdict, layout.png drawn from the run's GDS, and settling.png or start_up.png drawn from the run's waveforms

The waveforms stay in the build, so their plots are drawn once, when the run is copied. ``build/venv/bin/python doc/datasheet/write.py --copy FOLDER BLOCK ...`` copies these from the project folder of a finished run (after ``make test``) and writes the datasheet and its plots. ``make datasheet`` writes them again from the copies alone. The generator stops with a message when a row of the run's configuration has no figure, a row has no tt figure or only one end of a 3 sigma spread, a figure or curve point is not a finite number, a curve has the wrong number of codes, table.md and values.csv disagree, an own check's output has a FAIL line or lacks its closing line, a waveform is garbled, or any copied file is missing. It never writes a blank or a zero in place of a figure. tests/test_datasheet.py regenerates every datasheet from its copies and compares it with the committed file, and covers each of these failures on a damaged copy.

The datasheets come from the clean-clone CI run of commit a39a694 on two cores (``.ci/run`` with CI=true and an empty HOME, pinned to two of eight cores), in which the three DAC blocks and beta_reference ended in SIGNOFF PASS with their lef and rebuilt checks, and ``make signoff-study`` passed. Against the earlier copies from the six-core run of b83b0c0, only the rows of the supply, ground and compliance benches moved, which since a39a694 seed the tree's nodesets before their sweeps (design review, row 58): fs_supply by up to 0.49%, fs_ground by up to 5.7% (a figure about 1,000 times under its limit), and full_scale and static_current by under 2e-8. Every other figure and curve is the same to every digit, and the layout pictures and settling plots are unchanged. beta_reference is built with res_generic_po (doc/beta_reference.rst).

Not yet in the datasheets:

- the supply current in uA, which no bench prints (the static current rows give its error against the hand sum)
- a comparison of the plots in CI: tests/test_datasheet.py regenerates and compares the text only, and the layout picture and the waveform plots are drawn from the build, not from the copies
