* TEST_HVTP two hvt pfets and one standard-Vt pfet in one row

.subckt TEST_HVTP A B C VGND VNB VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
