# cells by list and by [[cell]], a spec's cell and a drawn fault's cell in the included file
include = "tests/cases/checks/signoff/named.toml"

[library]
cells = ["pair", "mirror"]

[[cell]]
name = "quad"
