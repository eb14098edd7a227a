kind = "analog"
kit = "ihp-sg13g2"

[library]
layout = "build/views/{cell}.mag"

# a cells key under another table does not count
[[cell]]
name = "mirror_n_basic"
cells = ["mirror_n_basic"]
