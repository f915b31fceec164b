* ke12_slice_up
.subckt ke12_slice_up A T0 T1 STOP TAP BIT NEXT HOT VGND VPWR
* stage, its tap and the sampler of its output; its sampler's Q is the thermometer bit
Xstage A T0 T1 VGND VGND VPWR VPWR TAP ke12_dlytrim_1
Xtap VGND VGND VPWR VPWR ke12_tap_1
Xsampler STOP TAP BIT QN VGND VGND VPWR VPWR ke12_dff_1
* detector of this slice's bit and the next slice's
Xdetector NEXT BIT VGND VGND VPWR VPWR HOT ke12_nor2b_1
.ends
