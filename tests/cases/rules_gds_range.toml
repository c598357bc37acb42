# Datatype past 16 bits

grid = 0.005

[layer.nwell]
gds = [64, 65536]
