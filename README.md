# huesteer sizer

huesteer sizes current-steering DAC cells and their bias distribution from equations, on the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) at 3.3 V. It characterises the devices with its own ngspice runs, sizes the unit cell and the remote bias, writes xschem schematics, draws the devices with Magic's generators and places and wires them with klayout.db. The proof block is a 6-bit unary DAC with a 1 uA LSB (designs/dac6_unary.toml), dac6_binary (designs/dac6_binary.toml) is its binary-weighted variant, and dac6_segmented (designs/dac6_segmented.toml) its segmented variant with three thermometer MSBs. A design input names its architecture (unary, binary or segmented), and the sizer, writers and checks read the grouping of the units on their inputs from it.

A design input takes any bits from 3 to 8 for every architecture, and unary_bits from 1 to bits - 1 for a segmented block. Only the 6-bit blocks are signed off, beside beta_reference, the beta-multiplier reference that replaces the benches' ideal IREF (design note Beta-multiplier reference). The tests size the other sizes from the equations, draw them and pass the layout check on them. M_cs is grown for the full-scale spread as well as for linearity, which sets the unit target of the 3-bit and 4-bit blocks. The design note Sizes gives the figures of every size.

## Use

```
make                          # size every designs/*.toml, write schematics, netlists and layouts into build/
make layout BLOCKS=dac6_binary  # one block only
make test                     # the tests, the open items and the sign-off runs of every block
```

`make` and `make test` do all the set-up on a machine that has the tools below, with any HOME and without the project's Python packages. The steps can be run one at a time:

| command | output |
| --- | --- |
| `huesteer fit --dc` | models/g5v0d10v5.toml and doc/fit_dc.rst (committed) |
| `huesteer fit --mismatch` | the mismatch tables of models/g5v0d10v5.toml and doc/fit_mismatch.rst (committed) |
| `huesteer size designs/NAME.toml` | build/NAME/sizing.toml and sizing_report.md (unit cell, remote bias, bias tree, grouping), and the ngspice decks in build/NAME/spice, or all of them under the folder of `--output` |
| `huesteer schematic --sizing S` | xschem/*.sch, *.sym (committed) and build/netlist/*.spice |
| `huesteer layout --sizing S` | build/gds/NAME_unit.gds, NAME_remote.gds, NAME_tree.gds and NAME.gds, the devices in build/devices/NAME |
| `huesteer reference size`, `check-dac`, `schematic`, `layout` | the beta-multiplier reference beta_reference from designs/reference/beta_reference.toml: build/beta_reference/sizing.toml and sizing.md, the DAC's compliance at its smallest and largest IREF, xschem/beta_reference.sch (committed), build/netlist/beta_reference.spice and build/gds/beta_reference.gds; `make reference` runs all four |
| `huesteer lef signoff/NAME.toml` | build/lef/CELL.lef for every cell that the sign-off configuration lists, from build/gds/CELL.gds; `make lef` writes them for every signed-off block, and lef/ holds the committed copies |
| `make datasheet` | doc/datasheet/BLOCK.rst and its plots for every signed-off block, from the committed copies of a sign-off run in doc/datasheet/runs (design note Views) |
| `huesteer predict` | unit sigma and the DNL and INL statistic through the grouping |
| `huesteer check-sigma [--report R] [--folder F]` | predicted unit sigma against our own Monte Carlo at tt, sign-off's unit_mismatch figure, the unit sigma pooled over sign-off's linearity samples at every corner (code steps of a unary block, input groups of a grouped one), and sign-off's DNL and INL statistic against the prediction |
| `huesteer check-spread [--monte-carlo CORNER [--pick]]` | predicted full-scale sigma against code 63 of sign-off's linearity samples, or against our own Monte Carlo of the tree |
| `huesteer check-layout build/gds/NAME.gds --sizing S` | common centroid of the odd codes (unary) or each input's unit count and group centroid, dummies, shields and guard rings, from the layout's connectivity |
| `huesteer check-implants GDS...` | the nsdm and psdm rules of the SKY130 periphery rules that the sign-off's DRC deck leaves out (n/psd.5a, 5b, 7, 8, 9, 10a and 10b), on each cell's whole hierarchy; `make check-implants` runs it on build/gds/*.gds |
| `huesteer coupling NETLIST` | coupling capacitance from the T[k] and *_tb nets to IBN and IBC in an extracted netlist |
| `huesteer step-check FOLDER [--figures F]` | one sign-off settling run again at half its time step, every figure (or those named in F) within 5% |
| `huesteer budget build/signoff/dac6_unary` | ngspice runs of one sign-off run, and the worst Newton iteration count of a linearity code (limit 25, no gmin stepping) |

`make` first puts the packages of pyproject.toml into a virtual environment, build/venv, made with `python3 -m venv` and filled by pip from PyPI. Every target runs `build/venv/bin/python -m huesteer` from the checkout, so the package itself is never installed and a copy of the project (with its build folder) runs its own code. Outside make, call the commands as `build/venv/bin/python -m huesteer ...`.

## Tools

The project needs ngspice, Magic, xschem, KLayout, Netgen, the sky130A PDK under `$PDK_ROOT`, Python 3.11 or later with its venv module, access to PyPI for the packages in pyproject.toml, GNU time (/usr/bin/time) and `signoff`, the sign-off command installed on the machine. `signoff run signoff/NAME.toml` runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at the specification's corners and holds each figure against the locked limits in signoff/NAME.limits.toml. `make signoff` starts the runs of every block together. The project's own ngspice runs (sizer, tests, own checks) take as many decks at a time as the cores that the process may use, which a runner's cpuset or taskset narrows; `HUESTEER_JOBS=N` sets another count. The sign-off's KLayout deck holds the width and spacing of nsdm and psdm but not their enclosure of diffusion and tap, so `make test` runs `huesteer check-implants` on every cell as well. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of open items, which `make test` prints.

## Layout of the repository

| path | contents |
| --- | --- |
| huesteer/ | the Python package |
| designs/ | design inputs |
| models/ | fitted device tables, generated by `huesteer fit --dc` |
| xschem/ | schematics and symbols, generated by `huesteer schematic` |
| benches/ | ngspice benches |
| lef/ | LEF abstracts of the signed-off cells, generated by `huesteer lef` |
| signoff/ | sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | pytest; tests/cases holds the project's own inputs, tests/fixtures files taken from elsewhere |
| doc/ | design review, design notes and reports |
