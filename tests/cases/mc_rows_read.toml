include = ["signoff/mirrors.limits.toml"]   # a list of one

[[bench]]
name = "mirror_n_basic"
deck = "benches/mirror_n_basic.sp"
cell = "mirror_n_basic"

# both sides, the tighter of two rows, and a row of another bench
[[spec]]
name = "rout_band"
figure = "mirror_n_basic.rout_mohm"   # the same figure as the limits file's row
min = 1_000
max = 5e4

[[spec]]
name = "ratio_tight"
figure = "mirror_n_basic.ratio_err_pct"
max = 1.0   # below the limits file's 2.0

[[spec]]
name = "other"
figure = "mirror_n_basic_step.settle_us"
max = 2
