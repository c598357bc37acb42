# Rule value off the grid

grid = 0.005

[layer.diff]
gds = [65, 20]

[rule.diff_space]
kit = "difftap.3"
kind = "spacing"
layers = ["diff", "diff"]
deck = "sky130A_mr.drc"
check = "difftap.3"
value = 0.272
