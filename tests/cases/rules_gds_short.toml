# Layer without a datatype

grid = 0.005

[layer.nwell]
gds = [64]
