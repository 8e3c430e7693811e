[[spec]]
name   = "settle"
figure = "slicer_dac.settle_ns"
max    = 30
unit   = "ns"

[[spec]]
name    = "boost"
figure  = "frontend.ctle_boost_db"
min     = 6
stretch = true
