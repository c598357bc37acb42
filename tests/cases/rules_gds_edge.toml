# Largest layer and datatype

grid = 0.005

[layer.nwell]
gds = [65535, 65535]
