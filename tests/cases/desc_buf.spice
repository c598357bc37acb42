* TEST_BUF buffer with one hvt and one standard-Vt pfet

.subckt TEST_BUF A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
