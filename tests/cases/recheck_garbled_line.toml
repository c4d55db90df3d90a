[[spec]]
name = "broken"
figure "bench.peak_v"
max = 5.3
