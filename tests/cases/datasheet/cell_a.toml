# Inputs of tests/test_datasheet.py: two corners with unequal supplies, a buffer with levels and one
# spec row, and a bias cell with none.
kind = "cells"

[library]
cells = ["cell_a", "cell_b"]
schematic = "tests/cases/datasheet/{cell}.spice"
lef = ["tests/cases/datasheet/{cell}.lef"]

[[cell]]
name = "cell_a"
levels = {A = ["vdd - 0.3", "vdd"], X = ["vdd - 0.24", 1.0]}

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[[bench]]
name = "levels"
deck = "benches/levels.sp"
cell = "cell_a"

[[spec]]
name = "tail"
figure = "levels.itail_ua"
stretch = true
unit = "uA"
cell = "cell_a"
about = "tail current"
