# Layer with three numbers

grid = 0.005

[layer.nwell]
gds = [64, 20, 0]
