| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\| over all 64 codes, endpoint LSB, mean + 3 sigma over mismatch | at most 0.5 | 0.11263 | LSB | ss_cold, 3sigma of 30 samples | 0.020536 | 0.11263 | met |
| largest \|INL\| over all 64 codes against the endpoint line, mean + 3 sigma over mismatch | at most 1 | 0.34811 | LSB | ss_cold, 3sigma of 30 samples | -0.0090882 | 0.34811 | met |
| full-scale current, largest minus smallest over VDD from 3.0 V to 3.6 V, over full scale at the corner supply | at most 1 | 0.033835 | % | ss_cold | 0.023835 | 0.033835 | met |
| full-scale change with the ground of the DAC array offset by +10 mV and by -10 mV from the ground of the bias reference | at most 1 | 0.00088549 | % | ss_cold | 0.00073918 | 0.00088549 | met |
| full-scale current, largest minus smallest over output voltages from 0.8 V to 2.5 V, over full scale at 1.65 V | at most 1 | 0.13038 | % | ff_hot | 0.086421 | 0.13038 | met |
| bounding box of the DAC layout, guard rings included | no limit | 16853 | um2 | the bounding box of dac6_unary | 16853 | 16853 | measured (stretch) |
| code step from 0 to 63 and back, output within 0.5 LSB of final value | no limit | 19.56 | ns | tt | 17.79 | 21.93 | measured (stretch) |
| error of one unit current (code 32 minus code 31) in percent of the mean LSB, sigma over mismatch at the typical corner | no limit | 2.3559 | % | tt, sigma of 30 samples | 2.3559 | 2.3559 | measured (stretch) |
| peak move of VBN or VBC from its value before the edge, over both edges of the settling bench's full-scale step | no limit | 113.74 | mV | tt | 106.15 | 119.36 | measured (stretch) |
| full-scale current at the corner supply, 63 unit currents within 2%, from the tree's IBN and IBC | at least 61.74, at most 64.26 | 63.101 | uA | ff_hot | 63.04 | 63.101 | met |
| supply current at full scale against the hand sum of IREF and the tree's branches; a conducting dummy would add tens of uA | at least -5, at most 5 | 0.36551 | % | ff_hot | 0.17374 | 0.36551 | met |
| largest \|DNL\| over all 64 codes, endpoint LSB, without mismatch; a unit carrying half its current gives about 0.5 LSB | at most 0.1 | 1.7485e-10 | LSB | ss_cold | 1.0463e-10 | 1.7485e-10 | met |
| current at code 63 of the linearity samples, mean and 3 sigma over mismatch within 63 uA +-5%, from the tree's mirrors and the remote copies of M_cs | at least 59.85, at most 66.15 | 64.7 | uA | ss_cold, 3sigma of 30 samples | 61.48 | 64.7 | met |
| one unit's current into IOUT at 1.65 V with T high, from ideal IBN of 26 and IBC of 2 unit currents | at least 0.98, at most 1.02 | 1.0005 | uA | ff_hot | 1.0003 | 1.0005 | met |
| the same unit's current into IOUTB with T low | at least 0.98, at most 1.02 | 1.0005 | uA | ff_hot | 1.0003 | 1.0005 | met |
| one unit's current, largest minus smallest over IOUT from 0.8 V to 2.5 V, over its value at 1.65 V | at most 1 | 0.13031 | % | ff_hot | 0.086365 | 0.13031 | met |
| IBN from the tree into one remote bias at the corner supply, with IREF = 4 uA, 26 unit currents within 2% | at least 25.48, at most 26.52 | 26.028 | uA | ff_hot | 26.009 | 26.028 | met |
| IBC from the tree into the same remote bias | at least 1.96, at most 2.04 | 2.0019 | uA | ff_hot | 2.0004 | 2.0019 | met |
| IBN, largest minus smallest over VDD from 3.0 V to 3.6 V, over IBN at the corner supply | at most 0.25 | 0.031989 | % | ss_cold | 0.023398 | 0.031989 | met |
| IBC, largest minus smallest over VDD from 3.0 V to 3.6 V, over IBC at the corner supply | at most 0.25 | 0.036342 | % | ss_cold | 0.028473 | 0.036342 | met |
| IBN, largest minus smallest with the remote bias's VSS at -10 mV, 0 and +10 mV from VSSB, over IBN at 0 | at most 0.25 | 0.00065361 | % | ss_cold | 0.00034579 | 0.00065361 | met |
| IBC over the same ground offsets | at most 0.25 | 0.00084981 | % | ss_cold | 0.00044957 | 0.00084981 | met |
| static current from VDD of the tree and its remote bias against the hand sum of the branch currents (39 uA) | at least -5, at most 5 | 0.39368 | % | ff_hot | 0.19108 | 0.39368 | met |
| the larger error of IBN against 26 uA and IBC against 2 uA, 10 us after VDD ramps from 0 to the corner supply in 10 us with every node starting at 0 and IREF fed from the ramp | at most 2 | 0.1065 | % | ff_hot | 0.035538 | 0.1065 | met |
