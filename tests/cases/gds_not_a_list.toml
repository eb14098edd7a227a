[library]
cells = "mirror_n_basic"
