# Pending test: a corner with no name
[[corner]]
vdd = 0.70

[[corner]]
name = "tt0p65"
