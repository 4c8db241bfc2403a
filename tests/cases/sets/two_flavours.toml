# Cell set in two flavours, with comments

[library]
cells = [
    # R first
    "NAND2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
    "FAx1_ASAP7_75t_SL",   # one SL cell
]
