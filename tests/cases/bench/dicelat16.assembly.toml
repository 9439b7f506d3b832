# tests/cases/bench/dicelat16.spice assembled from cells (tests/test_bench_gen.py): the flat
# generator finds no routing for it; four slewlab_dicenode_1 (keeper p, keeper n, access n)
# and two slewlab_inv_1 abutted, the seven nets between them assigned to met1 tracks (and met2
# drops) by generator/assemble.py. Same arrangement as cells/slewlab_dicelat_1/assembly.toml
# (x1..x4 = X0..X3).

[[cell]]
name = "slewlab_dicenode_1"
pins = { X = "x1", P = "x4", N = "x2", GATE = "GATE", D = "D" }

[[cell]]
name = "slewlab_dicenode_1"
pins = { X = "x3", P = "x2", N = "x4", GATE = "GATE", D = "D" }

[[cell]]
name = "slewlab_inv_1"
pins = { A = "D", Y = "db" }

[[cell]]
name = "slewlab_dicenode_1"
pins = { X = "x2", P = "x1", N = "x3", GATE = "GATE", D = "db" }

[[cell]]
name = "slewlab_dicenode_1"
pins = { X = "x4", P = "x3", N = "x1", GATE = "GATE", D = "db" }

[[cell]]
name = "slewlab_inv_1"
pins = { A = "x2", Y = "Q" }
