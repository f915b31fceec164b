* ke12_nor2b_1
.subckt ke12_nor2b_1 A B_N VGND VNB VPB VPWR Y
* B_N inverter
XMNB BI B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPB BI B_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* NOR of A and BI
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNI Y BI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI X BI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMPA Y A X VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
