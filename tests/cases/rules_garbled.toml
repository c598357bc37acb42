# Garbled rule table

grid = 0.005

[layer.diff
gds = [65, 20]
