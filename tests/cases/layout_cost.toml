[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 12

[[spec]]
name = "band_low"
figure = "gain.gain_low_db"
min = 13
corners = ["slow_hot"]

[[spec]]
name = "buffer_stretch"
figure = "gain.buffer_db"
min = -2
stretch = true
