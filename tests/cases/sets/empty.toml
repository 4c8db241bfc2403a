# Cell set with an empty list

[library]
cells = []
