# Corners as a limits file gives them, for tests/cputable.test
[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss_cold"
process = "ss"

[[corner]]
name    = "ss_cold_lowres"
process = "ss"
