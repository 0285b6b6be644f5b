# Proof order on a grid given as 7 columns by 9 rows
[array]
rows = 9
columns = 7
order = [
  [3, 4], [2, 4], [4, 4], [0, 8], [6, 0], [3, 3], [3, 5], [0, 0], [6, 8],
  [2, 3], [4, 5], [1, 8], [5, 0], [2, 5], [4, 3], [1, 0], [5, 8], [1, 4],
  [5, 4], [0, 7], [6, 1], [3, 2], [3, 6], [0, 1], [6, 7], [1, 3], [5, 5],
  [2, 8], [4, 0], [1, 5], [5, 3], [2, 0], [4, 8], [2, 2], [4, 6], [3, 0],
  [3, 8], [2, 6], [4, 2], [1, 7], [5, 1], [1, 2], [5, 6], [1, 1], [5, 7],
  [1, 6], [5, 2], [0, 6], [6, 2], [0, 4], [6, 4], [0, 2], [6, 6], [3, 1],
  [3, 7], [2, 7], [4, 1], [0, 3], [6, 5], [2, 1], [4, 7], [0, 5], [6, 3],
]
