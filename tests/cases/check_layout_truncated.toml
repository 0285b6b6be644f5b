[array]
rows = 7
columns = 9
order = [[3, 4], [2, 4
