* test input for scripts/net_resistance.py, written here: X2's gate sits on a piece of A that no
* resistor joins to the port node A
.subckt island A Y VGND VPWR
X1 Y A__a VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 Y A__c VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
R1 A A__a 100
R2 A__c A__d 100
.ends
