# Layer pair as text

grid = 0.005

[layer.nwell]
gds = "64/20"
