# the list is cut off
[library]
cells = ["pair",
