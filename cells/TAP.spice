* TAP well and substrate ties

* The n tap joins VPWR to VPB and the p tap joins VGND to VNB, both through the
* wells, so the subcircuit holds no devices.
.subckt TAP VGND VNB VPB VPWR
.ends
