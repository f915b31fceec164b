* ke12_dff_1
.subckt ke12_dff_1 CLK D Q Q_N VGND VNB VPB VPWR
* clock inverter and buffer
XMNC0 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
XMPC0 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.76 l=0.15
XMNC1 CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
XMPC1 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.76 l=0.15
* input inverter
XMND DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPD DN D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master, open while CLK is low
XMNM0 DN CKN MA VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPM0 DN CKP MA VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNM1 MB MA VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPM1 MB MA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNM2 MA CKP XMN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNM3 XMN MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPM2 MA CKN XMP VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPM3 XMP MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave, open while CLK is high
XMNS0 MB CKP SA VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS0 MB CKN SA VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNS1 SB SA VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS1 SB SA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNS2 SA CKN XSN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNS3 XSN SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS2 SA CKP XSP VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPS3 XSP SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output inverters, Q_N taken from Q
XMNQ Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMNQN Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
