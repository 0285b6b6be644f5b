| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\| over all 64 codes, endpoint LSB, mean + 3 sigma over mismatch | at most 0.5 | 0.25246 | LSB | ss_cold, 3sigma of 30 samples | -0.045986 | 0.25246 | met |
| largest \|INL\| over all 64 codes against the endpoint line, mean + 3 sigma over mismatch | at most 1 | 0.16048 | LSB | ss_cold, 3sigma of 30 samples | -3.6685e-05 | 0.16048 | met |
| full-scale current, largest minus smallest over VDD from 3.0 V to 3.6 V, over full scale at the corner supply | at most 1 | 0.032619 | % | ss_cold | 0.023871 | 0.032619 | met |
| full-scale change with the ground of the DAC array offset by +10 mV and by -10 mV from the ground of the bias reference | at most 1 | 0.00055307 | % | ff_hot | 0.00053938 | 0.00055307 | met |
| full-scale current, largest minus smallest over output voltages from 0.8 V to 2.5 V, over full scale at 1.65 V | at most 1 | 0.10251 | % | ff_hot | 0.037521 | 0.10251 | met |
| bounding box of the DAC layout, guard rings included | no limit | 23075 | um2 | the bounding box of dac6_binary | 23075 | 23075 | measured (stretch) |
| code step from 0 to 63 and back, output within 0.5 LSB of final value | no limit | 36.1 | ns | tt | 32.3 | 40.61 | measured (stretch) |
| error of one unit current (the unit of bit 0 at code 1 against the mean LSB) in percent of the mean LSB, sigma over mismatch at the typical corner | no limit | 1.3777 | % | tt, sigma of 30 samples | 1.3777 | 1.3777 | measured (stretch) |
| peak move of VBN or VBC from its value before the edge, over both edges of the settling bench's full-scale step | no limit | 120.74 | mV | tt | 111.24 | 129.43 | measured (stretch) |
| area of IOUT's deviation from its final value over 200 ns after the code steps from 31 to 32 and back, in LSB of the full-scale step, the larger edge | no limit | 22.871 | LSB ns | tt | 13.764 | 36.835 | measured (stretch) |
| full-scale current at the corner supply, 63 unit currents within 2%, from the tree's IBN and IBC | at least 61.74, at most 64.26 | 63.089 | uA | ff_hot | 63.031 | 63.089 | met |
| supply current at full scale against the hand sum of IREF and the tree's branches; a conducting dummy would add tens of uA | at least -5, at most 5 | 0.38089 | % | ff_hot | 0.18226 | 0.38089 | met |
| largest \|DNL\| over all 64 codes, endpoint LSB, without mismatch; a unit of bit 5 carrying half its current gives about 0.5 LSB | at most 0.1 | 3.0324e-10 | LSB | ss_cold | 1.5085e-10 | 3.0324e-10 | met |
| current at code 63 of the linearity samples, mean and 3 sigma over mismatch within 63 uA +-5%, from the tree's mirrors and the remote copies of M_cs | at least 59.85, at most 66.15 | 64.767 | uA | ss_cold, 3sigma of 30 samples | 61.431 | 64.767 | met |
| one unit's current into IOUT at 1.65 V with T high, from ideal IBN of 26 and IBC of 2 unit currents | at least 0.98, at most 1.02 | 1.0003 | uA | ff_hot | 1.0001 | 1.0003 | met |
| the same unit's current into IOUTB with T low | at least 0.98, at most 1.02 | 1.0003 | uA | ff_hot | 1.0001 | 1.0003 | met |
| one unit's current, largest minus smallest over IOUT from 0.8 V to 2.5 V, over its value at 1.65 V | at most 1 | 0.1024 | % | ff_hot | 0.037535 | 0.1024 | met |
| IBN from the tree into one remote bias at the corner supply, with IREF = 4 uA, 26 unit currents within 2% | at least 25.48, at most 26.52 | 26.028 | uA | ff_hot | 26.01 | 26.028 | met |
| IBC from the tree into the same remote bias | at least 1.96, at most 2.04 | 2.0019 | uA | ff_hot | 2.0004 | 2.0019 | met |
| IBN, largest minus smallest over VDD from 3.0 V to 3.6 V, over IBN at the corner supply | at most 0.25 | 0.031835 | % | ss_cold | 0.02359 | 0.031835 | met |
| IBC, largest minus smallest over VDD from 3.0 V to 3.6 V, over IBC at the corner supply | at most 0.25 | 0.037042 | % | ss_cold | 0.029322 | 0.037042 | met |
| IBN, largest minus smallest with the remote bias's VSS at -10 mV, 0 and +10 mV from VSSB, over IBN at 0 | at most 0.25 | 0.00061516 | % | ss_cold | 0.00038421 | 0.00061516 | met |
| IBC over the same ground offsets | at most 0.25 | 0.00089982 | % | ss_cold | 0.00049952 | 0.00089982 | met |
| static current from VDD of the tree and its remote bias against the hand sum of the branch currents (37 uA) | at least -5, at most 5 | 0.41225 | % | ff_hot | 0.20145 | 0.41225 | met |
| the larger error of IBN against 26 uA and IBC against 2 uA, 10 us after VDD ramps from 0 to the corner supply in 10 us with every node starting at 0 and IREF fed from the ramp | at most 2 | 0.10627 | % | ff_hot | 0.036846 | 0.10627 | met |
