[library]
cells = ["switch"]
