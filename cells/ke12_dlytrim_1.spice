* ke12_dlytrim_1
.subckt ke12_dlytrim_1 A T0 T1 VGND VNB VPB VPWR Y
* stage, three fingers
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
* trim inverters
XMNB0 TB0 T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB0 TB0 T0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNB1 TB1 T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 TB1 T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* weight 1 switch and load
XMNS0 C0 T0 Y VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMPS0 C0 TB0 Y VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMNC0 VGND C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC0 VPWR C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* weight 2 switch and load, two of weight 1
XMNS1A C1 T1 Y VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMNS1B C1 T1 Y VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMPS1A C1 TB1 Y VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMPS1B C1 TB1 Y VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XMNC1A VGND C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC1B VGND C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1A VPWR C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC1B VPWR C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
