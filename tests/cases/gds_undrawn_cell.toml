[library]
cells = ["mirror_n_basic", "nokit_cell"]
