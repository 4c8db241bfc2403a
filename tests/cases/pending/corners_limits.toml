# Pending test: three corners
kind = "models"

[[corner]]
name = "tt0p70"
vdd = 0.70

[[corner]]
name = "tt0p65"
vdd = 0.65

[[corner]]
name = "tt0p60"
vdd = 0.60

[limits]
