* ke12_slice_up with a capacitor that has no value
.subckt ke12_slice_up A TAP VGND
C0 TAP VGND
.ends
