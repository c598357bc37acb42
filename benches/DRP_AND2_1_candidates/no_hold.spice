* DRP_AND2_1 candidate: the cell without the cross-coupled pair

.subckt DRP_AND2_1 A_T A_F B_T B_F CLK VGND VNB VPB VPWR Y_T Y_F

* precharge of the dynamic nodes
XMPPRE_T DYN_T CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPPRE_F DYN_F CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* precharge of the stack nodes, so that every evaluate starts from vdd
XMPPRE_NT NT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPPRE_NF NF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPPRE_NS NS CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPPRE_ND ND CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* keepers
XMPKP_T DYN_T Y_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPKP_F DYN_F Y_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverters
XMPINV_T Y_T DYN_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPINV_F Y_F DYN_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNINV_T Y_T DYN_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNINV_F Y_F DYN_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* true stack: B_T over A_T, with an off device so NT carries what NS carries
XMNBT_T DYN_T B_T NT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAT_T NT A_T FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNDX_T NT VGND FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFOOT_T FOOT_T CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* false stack: B_T over A_F
XMNBT_F DYN_F B_T NF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAF_F NF A_F FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNDX_F NF VGND FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFOOT_F FOOT_F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* false stack: B_F over either rail of A
XMNBF_F DYN_F B_F NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAT_S NS A_T FOOT_S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNAF_S NS A_F FOOT_S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFOOT_S FOOT_S CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* copy of the B_F stack on DYN_T: ND is precharged and never discharged, so DYN_T
* and B_F see what DYN_F and B_F see on the other rail; the off devices have their
* gates on their own source
XMNDM_T DYN_T B_F ND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNDS_T ND FOOT_D FOOT_D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNDS_F ND FOOT_D FOOT_D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFOOT_D FOOT_D CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends
