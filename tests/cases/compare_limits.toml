# Rows for tests/compare.test
[[spec]]
name   = "error"
figure = "bench.error_c"
max    = 2.0

[[spec]]
name   = "period"
figure = "bench.period_us"
min    = 0.5
max    = 0.7

[[bench]]
name = "bench"
deck = "bench.sp"

[[spec]]
name   = "margin"
figure = "bench.margin_deg"
min    = 45
