* ke12_tap_1
.subckt ke12_tap_1 VGND VNB VPB VPWR
.ends
