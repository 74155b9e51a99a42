# a spec's cell and a fault's cell, for listed.toml
[[spec]]
name = "offset"
cell = "pair"

[[fault]]
name = "short"
patch = "tests/faults/none.patch"
fails = "lvs:mirror"

[[fault]]
name = "slow"
patch = "tests/faults/none.patch"
fails = "spec:offset"
