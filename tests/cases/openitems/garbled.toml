[library
cells = ["capunit"
