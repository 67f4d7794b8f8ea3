[library]
cells = ["garbled"]
