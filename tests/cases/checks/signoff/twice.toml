# pair listed twice
[library]
cells = ["pair", "mirror", "pair"]
