* DRP_AND2_1 candidate: A rails on one footer, both B rails over NT and NF

.subckt DRP_AND2_1 A_T A_F B_T B_F CLK VGND VNB VPB VPWR Y_T Y_F

* precharge
XMPPRE_T DYN_T CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPPRE_F DYN_F CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPPRE_NT NT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPPRE_NF NF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* cross-coupled hold
XMPXC_T DYN_T DYN_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPXC_F DYN_F DYN_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* keepers
XMPKP_T DYN_T Y_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPKP_F DYN_F Y_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverters
XMPINV_T Y_T DYN_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPINV_F Y_F DYN_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNINV_T Y_T DYN_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNINV_F Y_F DYN_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* clocked footer
XMNFOOT FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* A rails on the footer
XMNAT_T NT A_T FOOT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAF_F NF A_F FOOT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* B rails over NT and NF
XMNBT_T DYN_T B_T NT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNBF_T DYN_F B_F NT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNBT_F DYN_F B_T NF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNBF_F DYN_F B_F NF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
