* test input for scripts/net_resistance.py, written here: A reaches X1's gate through 100 and
* 200 ohm and X2's gate through 100 ohm; Y reaches X1's drain through 50 ohm and two 150 ohm
* resistors side by side (125 ohm in all)
.subckt chain A Y VGND VPWR
X1 Y__b A__b VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 VPWR A__a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
R1 A A__a 100
R2 A__a A__b 200
R3 Y Y__a 50
R4 Y__a Y__b 150
R5 Y__a Y__b 150
.ends
