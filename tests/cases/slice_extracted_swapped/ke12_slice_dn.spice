* ke12_slice_dn, a small netlist for the capacitance reader
.subckt ke12_slice_dn A TAP VGND
C0 TAP VGND 1.5f
C1 A TAP 2.5e-16
C2 A VGND 2e-16
C3 TAP TAP 1f
.ends
