# Layer number as a boolean

grid = 0.005

[layer.nwell]
gds = [true, 20]
