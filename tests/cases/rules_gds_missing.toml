# Layer without gds

grid = 0.005

[layer.nwell]
magic = "nwell"
