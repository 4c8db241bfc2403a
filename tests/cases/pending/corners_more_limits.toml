# Pending test: a second limits file with one corner
kind = "models"

[[corner]]
name = "ss0p63"
vdd = 0.63
