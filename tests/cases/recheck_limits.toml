kind = "cells"

[[corner]]
name = "tt"
params = {vdd33 = 3.3}

[[spec]]
name = "peak"
figure = "bench.peak_v"
max = 5.3

[[spec]]
name = "peak_stretch"
figure = "bench.peak_v"
max = 3.3
stretch = true

[[spec]]
name = "window"
figure = "bench.window_ohm"
min = 85
max = 115
at = {temp = [125]}

[[spec]]
name = "other"
figure = "other.peak_v"
max = 1
