include = "tests/cases/crossed_limits.toml"

[[spec]]
name   = "range_top"
figure = "slicer_dac.thr_max_mv"
min    = 470
unit   = "mV"

[[spec]]
name   = "energy"
figure = "lane.energy_pj_per_bit"
max    = 0.6

[[bench]]
name = "dac"
deck = "tests/cases/crossed_deck.sp"

[[bench]]
name    = "lane"
command = "true"
