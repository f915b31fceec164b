* On-current of 1 um nfet_01v8 and pfet_01v8 with the full supply on gate and drain

VPWR vpwr 0 {vdd}
VDN dn 0 {vdd}
XN dn vpwr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
VDP dp 0 0
XP dp 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
set num_threads=1
op
let nfet = -i(vdn)*1e6
let pfet = i(vdp)*1e6
let ratio = nfet/pfet
echo "nfet_on_ua = $&nfet"
echo "pfet_on_ua = $&pfet"
echo "on_ratio = $&ratio"
.endc

.end
