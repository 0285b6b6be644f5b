| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\| over all 64 codes, endpoint LSB, mean + 3 sigma over mismatch | at most 0.5 | 0.28498 | LSB | ss_cold, 3sigma of 30 samples | 0.0099606 | 0.28498 | met |
| largest \|INL\| over all 64 codes against the endpoint line, mean + 3 sigma over mismatch | at most 1 | 0.32079 | LSB | ss_cold, 3sigma of 30 samples | -0.014727 | 0.32079 | met |
| full-scale current, largest minus smallest over VDD from 3.0 V to 3.6 V, over full scale at the corner supply | at most 1 | 0.033804 | % | ss_cold | 0.023946 | 0.033804 | met |
| full-scale change with the ground of the DAC array offset by +10 mV and by -10 mV from the ground of the bias reference | at most 1 | 0.00084772 | % | ss_cold | 0.00072358 | 0.00084772 | met |
| full-scale current, largest minus smallest over output voltages from 0.8 V to 2.5 V, over full scale at 1.65 V | at most 1 | 0.12615 | % | ff_hot | 0.081361 | 0.12615 | met |
| bounding box of the DAC layout, guard rings included | no limit | 18738 | um2 | the bounding box of dac6_segmented | 18738 | 18738 | measured (stretch) |
| code step from 0 to 63 and back, output within 0.5 LSB of final value | no limit | 21.27 | ns | tt | 19.26 | 23.91 | measured (stretch) |
| error of one unit current (the smallest binary unit, against the mean LSB) in percent of the mean LSB, sigma over mismatch at the typical corner | no limit | 1.8134 | % | tt, sigma of 30 samples | 1.8134 | 1.8134 | measured (stretch) |
| peak move of VBN or VBC from its value before the edge, over both edges of the settling bench's full-scale step | no limit | 115.08 | mV | tt | 107.17 | 121.17 | measured (stretch) |
| area of IOUT's deviation from its final value over 200 ns after the code steps from 31 to 32 and back (T[3] rises while B[2:0] fall), in LSB of the full-scale step, the larger edge | no limit | 6.1029 | LSB ns | tt | 3.7604 | 9.4552 | measured (stretch) |
| full-scale current at the corner supply, 63 unit currents within 2%, from the tree's IBN and IBC | at least 61.74, at most 64.26 | 63.099 | uA | ff_hot | 63.04 | 63.099 | met |
| supply current at full scale against the hand sum of IREF and the tree's branches; a conducting dummy would add tens of uA | at least -5, at most 5 | 0.36621 | % | ff_hot | 0.17428 | 0.36621 | met |
| largest \|DNL\| over all 64 codes, endpoint LSB, without mismatch; a unit of segment T[3] carrying half its current gives about 0.5 LSB | at most 0.1 | 3.0804e-10 | LSB | ss_cold | 1.2036e-10 | 3.0804e-10 | met |
| current at code 63 of the linearity samples, mean and 3 sigma over mismatch within 63 uA +-5%, from the tree's mirrors and the remote copies of M_cs | at least 59.85, at most 66.15 | 65.159 | uA | ss_cold, 3sigma of 30 samples | 61.141 | 65.159 | met |
| one unit's current into IOUT at 1.65 V with T high, from ideal IBN of 26 and IBC of 2 unit currents | at least 0.98, at most 1.02 | 1.0005 | uA | ff_hot | 1.0003 | 1.0005 | met |
| the same unit's current into IOUTB with T low | at least 0.98, at most 1.02 | 1.0005 | uA | ff_hot | 1.0003 | 1.0005 | met |
| one unit's current, largest minus smallest over IOUT from 0.8 V to 2.5 V, over its value at 1.65 V | at most 1 | 0.12617 | % | ff_hot | 0.081318 | 0.12617 | met |
| IBN from the tree into one remote bias at the corner supply, with IREF = 4 uA, 26 unit currents within 2% | at least 25.48, at most 26.52 | 26.028 | uA | ff_hot | 26.009 | 26.028 | met |
| IBC from the tree into the same remote bias | at least 1.96, at most 2.04 | 2.0019 | uA | ff_hot | 2.0004 | 2.0019 | met |
| IBN, largest minus smallest over VDD from 3.0 V to 3.6 V, over IBN at the corner supply | at most 0.25 | 0.032065 | % | ss_cold | 0.023475 | 0.032065 | met |
| IBC, largest minus smallest over VDD from 3.0 V to 3.6 V, over IBC at the corner supply | at most 0.25 | 0.036442 | % | ss_cold | 0.028572 | 0.036442 | met |
| IBN, largest minus smallest with the remote bias's VSS at -10 mV, 0 and +10 mV from VSSB, over IBN at 0 | at most 0.25 | 0.00061516 | % | ss_cold | 0.00034578 | 0.00061516 | met |
| IBC over the same ground offsets | at most 0.25 | 0.00084981 | % | ss_cold | 0.00049952 | 0.00084981 | met |
| static current from VDD of the tree and its remote bias against the hand sum of the branch currents (39 uA) | at least -5, at most 5 | 0.39446 | % | ff_hot | 0.19167 | 0.39446 | met |
| the larger error of IBN against 26 uA and IBC against 2 uA, 10 us after VDD ramps from 0 to the corner supply in 10 us with every node starting at 0 and IREF fed from the ramp | at most 2 | 0.10681 | % | ff_hot | 0.035615 | 0.10681 | met |
