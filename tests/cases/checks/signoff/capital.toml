# a drawn fault whose check is named in capitals, which signoff has no check for
[library]
cells = ["pair"]

[[fault]]
name = "loud"
patch = "tests/faults/none.patch"
fails = "DRC:quad_nfet_99"
