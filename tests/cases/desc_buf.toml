# TEST_BUF placement
[cell]
name = "TEST_BUF"
template = "drp272"
sites = 6

# The first stage has an hvt pfet and the second a standard-Vt one, so hvtp is drawn
# as an island over the first p chain only.

[[chain]]
row = "p"
first = 2
items = ["VPWR", "XMP1", "X"]

[[chain]]
row = "n"
first = 2
items = ["VGND", "XMN1", "X"]

[[chain]]
row = "p"
first = 7
items = ["VPWR", "XMP2", "Y"]

[[chain]]
row = "n"
first = 7
items = ["VGND", "XMN2", "Y"]

[[gate]]
devices = ["XMN1", "XMP1"]
y = 1.325
x = -1

[[gate]]
devices = ["XMN2", "XMP2"]
y = 1.325
x = -1

# X crosses to the second gate in met2

[[wire]]
layer = "li1"
net = "X"
points = [[4, 0.5], [4, 2.2]]

[[via]]
net = "X"
at = [4, 1.325]

[[via]]
net = "X"
at = [4, 1.325]
cut = "via"

[[wire]]
layer = "met2"
net = "X"
points = [[4, 1.325], [7, 1.325]]

[[via]]
net = "X"
at = [7, 1.325]
cut = "via"

[[via]]
net = "X"
at = [7, 1.325]

[[wire]]
layer = "li1"
net = "Y"
points = [[9, 0.5], [9, 2.2]]

[[pin]]
name = "A"
at = [2, 1.325]

[[pin]]
name = "Y"
at = [9, 1.19]
direction = "output"

[[label]]
name = "X"
at = [4, 0.42]
