* ke12_pnor8en_1
.subckt ke12_pnor8en_1 A0 A1 A2 A3 A4 A5 A6 A7 EN VGND VNB VPB VPWR Y
* EN inverter
XMNE ENB EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMPE ENB EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* load and clamp, both off the inverted enable
XMPL Y ENB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNC Y ENB VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
* pull-downs
XMN0 Y A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN1 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN2 Y A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN3 Y A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN4 Y A4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN5 Y A5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN6 Y A6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
XMN7 Y A7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
.ends
