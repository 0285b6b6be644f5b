name = "beta_reference"
iref = 4.0e-6
[supply
min = 3.0
