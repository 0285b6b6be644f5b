# Proof order cut off in the middle of its list
[array]
rows = 7
columns = 9
order = [
  [3, 4], [2, 4], [4, 4], [0, 8], [6,
