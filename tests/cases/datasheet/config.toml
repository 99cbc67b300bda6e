# The table tests' configuration, which includes limits.toml
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["ota", "comparator"]

[[bench]]
name = "trim"
command = "tclsh scripts/trim_search.tcl"
cell = [
    "ota",
    "comparator",
]

[[spec]]
name = "vi_phase_margin"
about = "Phase margin, worst of codes 0, 16 and 31"
figure = "vi_loop.phase_margin_deg"
unit = "deg"
min = 60

[[spec]]
name = "comparator_offset"
about = "Comparator offset, sigma"
figure = "comparator.offset_mv"
unit = "mV"
samples = 30
statistic = "sigma"
max = 1.2

[[spec]]
name = "trim_code_margin"
about = "Picked code, two from either end"
figure = "trim.code"
min = 2
max = 29
