[library]
cells = ["switch", "apart"]
