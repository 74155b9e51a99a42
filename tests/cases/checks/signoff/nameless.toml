# a [[cell]] without a name
[library]
cells = ["pair"]

[[cell]]
row = false
