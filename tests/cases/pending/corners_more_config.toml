# Pending test: a second configuration with a library for the second limits file's corner
[[corner]]
name = "ss0p63"
lib = ["build/lib/ss0p63/*.lib"]
