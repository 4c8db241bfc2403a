# Cell set listing a cell twice

[library]
cells = [
    "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
]
