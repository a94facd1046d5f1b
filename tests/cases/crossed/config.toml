kind = "models"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85

[[bench]]
name = "block_x"
deck = "benches/block_x.sp"

[[spec]]
name = "rise"
figure = "block_x.rise_ns"
max = 150
unit = "ns"

[[spec]]
name = "width"
figure = "block_x.width_ns"
min = 20
unit = "ns"
