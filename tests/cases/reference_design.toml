# Design input of the reference, as designs/reference/beta_reference.toml
name = "beta_reference"
iref = 4.0e-6
resistor = "generic_po"

[supply]
nominal = 3.3
min = 3.0
max = 3.6
