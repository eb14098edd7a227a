[library]
cells = ["mirror_n_basic"]
cells = ["mirror_n_cascode"]
