# Layer number as a float

grid = 0.005

[layer.nwell]
gds = [64.0, 20]
