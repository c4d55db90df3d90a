[[spec]]
name = "broken"
figure = "bench.peak_v"
corners = ["tt",
