[library]
cells = ["mirror_n_basic", mirror_n_cascode]
layout = "build/views/{cell}.mag"
