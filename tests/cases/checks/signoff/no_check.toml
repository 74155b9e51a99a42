# a fault that names neither the check it fails nor a command
[library]
cells = ["pair"]

[[fault]]
name = "mute"
patch = "tests/faults/none.patch"
