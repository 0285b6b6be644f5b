| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale current of the DAC fed by the reference and the tree, largest minus smallest over VDD from 3.0 V to 3.6 V, over full scale at the corner supply | at most 1 | 0.12371 | % | ss_cold | 0.11196 | 0.12371 | met |
| full-scale change of the DAC fed by the reference and the tree, with the ground of the DAC array offset by +10 mV and by -10 mV from the ground of the reference | at most 1 | 0.00090633 | % | ss_cold | 0.00078183 | 0.00090633 | met |
| full-scale current of the DAC fed by the reference and the tree, largest minus smallest over output voltages from 0.8 V to 2.5 V, over full scale at 1.65 V | at most 1 | 0.13182 | % | ff_hot | 0.090579 | 0.13182 | met |
| IREF into the tree at the corner supply, within 4 uA +-30%; the tree's mirrors pass the same error to full scale, and the DAC's compliance was shown at 2.5 times its current (1.02%) | at least 2.8, at most 5.2 | 3.6003 | uA | ss_cold | 3.6003 | 4.102 | met |
| IREF, largest minus smallest over VDD from 3.0 V to 3.6 V, over IREF at the corner supply; the design share of fs_supply | at most 0.25 | 0.092394 | % | ff_hot | 0.083174 | 0.092394 | met |
| current of the start-up pull-up MS2 with the loop on, over IREF; MS1 and MS4 sit with their gates at S, at VSSB | at most 0.1 | 0.00045639 | % | ff_hot | 8.1933e-05 | 0.00045639 | met |
| IREF 30 us after VDD ramps from 0 to the corner supply in 10 us with every node at 0, against its operating point | at most 2 | 4.9656e-05 | % | tt | 2.7776e-05 | 4.9656e-05 | met |
| IREF 50 us after VDD ramps from 0 to the corner supply in 1 ms with every node at 0, against its operating point | at most 2 | 4.9656e-05 | % | tt | 2.7776e-05 | 4.9656e-05 | met |
| IREF 30 us after the loop is released at full VDD from its zero-current state, held by .ic, against its operating point | at most 2 | 4.9656e-05 | % | tt | 2.7776e-05 | 4.9656e-05 | met |
| IREF 40 us after VDD comes back from a 10 us dip to 1 V, against its operating point | at most 2 | 4.9656e-05 | % | tt | 2.7776e-05 | 4.9656e-05 | met |
