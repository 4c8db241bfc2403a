# Cell set with a cell outside the cell table

[library]
cells = [
    "INVx1_ASAP7_75t_R", "DFFx1_ASAP7_75t_R",
]
