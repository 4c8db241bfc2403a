# Cell set with a name that is not quoted

[library]
cells = [
    "INVx1_ASAP7_75t_R", NAND2xp5_ASAP7_75t_R,
]
