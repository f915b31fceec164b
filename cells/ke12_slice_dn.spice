* ke12_slice_dn
.subckt ke12_slice_dn A T0 T1 STOP TAP Q QN DA DBN HOT VGND VPWR
* stage, its tap and the sampler of its output
Xstage A T0 T1 VGND VGND VPWR VPWR TAP ke12_dlytrim_1
Xtap VGND VGND VPWR VPWR ke12_tap_1
Xsampler STOP TAP Q QN VGND VGND VPWR VPWR ke12_dff_1
* detector, its inputs joined by the datapath by the slice's parity
Xdetector DA DBN VGND VGND VPWR VPWR HOT ke12_nor2b_1
.ends
