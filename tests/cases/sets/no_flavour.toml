# Cell set with a cell in no flavour of the kit

[library]
cells = [
    "INVx1_nokit",
]
