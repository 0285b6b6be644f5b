[fit]
width = 0.84
drain = 1.65
unit_current = 1e-6
window = [0.3, 0.7]
gate_step = 0.01

[nfet.tt]
lengths = [1.0, 4.0]
vsb = [0.0, 0.6]
vth = [[0.70, 0.80], [0.76, 0.90]]
mu_cox = [9.0e-5, 8.0e-5]
vgs_unit = [0.95, 1.10]
density = [1.0e-6, 5.0e-6]
vov = [[0.10, 0.30], [0.12, 0.36]]
vdsat = [[0.12, 0.24], [0.14, 0.28]]
gm_over_id = [[12.0, 6.0], [14.0, 7.0]]
vds = [0.2, 1.0, 2.0]
gds_over_id = [[2.0, 0.10, 0.05], [1.0, 0.02, 0.01]]

[pfet.tt]
lengths = [1.0, 4.0]
vsb = [0.0, 0.6]
vth = [[0.85, 0.95], [0.90, 1.04]]
mu_cox = [3.0e-5, 2.8e-5]
vgs_unit = [1.30, 1.45]
density = [1.0e-7, 1.0e-6]
vov = [[0.05, 0.25], [0.06, 0.30]]
vdsat = [[0.10, 0.22], [0.11, 0.25]]
gm_over_id = [[15.0, 9.0], [16.0, 10.0]]
vds = [0.2, 1.0, 2.0]
gds_over_id = [[1.5, 0.20, 0.10], [0.8, 0.03, 0.02]]
