# Negative datatype

grid = 0.005

[layer.nwell]
gds = [64, -1]
