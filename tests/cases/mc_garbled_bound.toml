kind = "analog"
kit = "ihp-sg13g2"

[[bench]]
name = "mirror_n_basic"
deck = "benches/mirror_n_basic.sp"
cell = "mirror_n_basic"

[[spec]]
name = "n_basic_rout"
cell = "mirror_n_basic"
figure = "mirror_n_basic.rout_mohm"
min = 1OO
unit = "Mohm"
