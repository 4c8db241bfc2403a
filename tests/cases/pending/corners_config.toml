# Pending test: a library for one corner
include = ["corners_limits.toml"]

[[corner]]
name = "tt0p70"
lib = ["build/lib/tt0p70/*.lib"]

[[bench]]
name = "devices_R"
