[[spec]]
name = "broken"
figure = "bench.peak_v"
unit = "V"
