* ke12_buf_2
.subckt ke12_buf_2 A VGND VNB VPB VPWR X
* input inverter
XMNI AI A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI AI A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
* output inverter, two fingers
XMN0 X AI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 X AI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 X AI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
XMP1 X AI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.69 l=0.15
.ends
