[library]
layout = "build/mag/{cell}.mag"
