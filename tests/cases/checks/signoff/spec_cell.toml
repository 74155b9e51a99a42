# a spec names a cell that no list holds
[library]
cells = ["pair"]

[[spec]]
name = "offset"
cell = "stray_pair"
