include = "tests/cases/recheck_limits.toml"
name = "recheck"

[library]
cells = [
    "cell_a",
    "cell_b",
]

# a row of the project's own
[[spec]]
name = "own_row"
figure = "bench.own_v"
min = 1_000   # with an underscore
unit = "V"
about = "a # inside a string stays"

[[bench]]
name = "bench"
command = "tclsh bench.tcl"
