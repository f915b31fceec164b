* ke12_slice_dn, a small netlist for the capacitance reader
.subckt ke12_slice_dn A TAP VGND
C0 TAP VGND 1.0f
C1 A VGND 0.5f
.ends
