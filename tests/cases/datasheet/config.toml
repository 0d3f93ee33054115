include = "tests/cases/datasheet/limits.toml"
name = "tia"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "tran"
deck = "tran.sp"

[[spec]]
name = "settling"
about = "Settling to 0.1% after a 20 uA step, each edge, C0 = 10 and 20 pF"
figure = "tran.settle_0p1"
unit = "ns"
max = 300
cell = "tia"
at = {c0 = ["10p", "20p"]}
