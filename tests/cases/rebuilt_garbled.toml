# Ervolt test case: a rebuilt table whose built library is not named by set, corner and flavour

[[corner]]
name = "tt0p70"
lib = ["build/lib/sample/tt0p70/ervolt_*_tt0p70.lib"]

[[rebuilt]]
committed = "lib/ervolt_R_tt0p70.lib"
built = "build/lib/sample/tt0p70/ervolt_R_tt0p65.lib"
