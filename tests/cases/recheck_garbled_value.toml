include = "tests/cases/recheck_limits.toml"
[[spec]]
name = "broken"
figure = "bench.peak_v"
max = 5.3 V
