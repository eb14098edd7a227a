[library]
# over three lines, with comments and a trailing comma
cells = [  "mirror_n_basic",   # the first
    "comparator_bias" ,
  ]
layout = "build/views/{cell}.mag"
