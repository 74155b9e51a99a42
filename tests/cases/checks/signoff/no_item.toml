# a drawn fault whose check names no cell after its colon
[library]
cells = ["pair"]

[[fault]]
name = "blank"
patch = "tests/faults/none.patch"
fails = "lvs:"
