[design]
name = "dac6_unary"

[array]
rows = 7
