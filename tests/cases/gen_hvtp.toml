# TEST_HVTP placement
[cell]
name = "TEST_HVTP"
template = "drp272"
sites = 9

# XMP1 and XMP2 are hvt and XMP3 is standard-Vt. Their gates stand 1.15 um apart,
# so the grown hvt gates leave 0.64 um between the two islands and 0.82 um from the
# second island to the standard-Vt gate.

[[chain]]
row = "p"
first = 4
items = ["VPWR", "XMP1", "Y"]

[[chain]]
row = "p"
first = 9
items = ["VPWR", "XMP2", "Y"]

[[chain]]
row = "p"
first = 14
items = ["VPWR", "XMP3", "Y"]

[[gate]]
devices = ["XMP1"]
y = 1.325

[[gate]]
devices = ["XMP2"]
y = 1.325

[[gate]]
devices = ["XMP3"]
y = 1.325

[[pin]]
name = "A"
at = [5, 1.325]

[[pin]]
name = "B"
at = [10, 1.325]

[[pin]]
name = "C"
at = [15, 1.325]

[[pin]]
name = "Y"
at = [6, 2.3]
direction = "output"
