# Samples 1 to 3 of each corner in check_sigma_run/ are linearity_iout.txt of
# build/signoff/dac6_unary/spec/linearity, from signoff run signoff/dac6_unary.toml --only spec
# on the build of commit 5e71560.
[[spec]]
name = "dnl"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]
