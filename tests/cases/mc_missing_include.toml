include = "tests/cases/mc_nokit.limits.toml"

[[bench]]
name = "mirror_n_basic"
deck = "benches/mirror_n_basic.sp"
cell = "mirror_n_basic"
