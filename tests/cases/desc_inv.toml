# TEST_INV placement
[cell]
name = "TEST_INV"
template = "drp272"
sites = 3

[[chain]]
row = "p"
first = 1
items = ["VPWR", "XMP", "Y"]

[[chain]]
row = "n"
first = 1
items = ["VGND", "XMN", "Y"]

[[gate]]
devices = ["XMN", "XMP"]
y = 1.325

[[wire]]
layer = "li1"
net = "Y"
points = [[3, 0.5], [3, 2.22], [4, 2.22]]

[[pin]]
name = "A"
at = [2, 1.325]

[[pin]]
name = "Y"
at = [3, 1.19]
direction = "output"
