[library]
cells = ["switch", "nocell"]
