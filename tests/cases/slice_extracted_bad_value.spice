* ke12_slice_up with a capacitor value that is not a number
.subckt ke12_slice_up A TAP VGND
C0 TAP VGND 1.5q
.ends
