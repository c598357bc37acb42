# Layer given as a bare pair

grid = 0.005

[layer]
nwell = [64, 20]
