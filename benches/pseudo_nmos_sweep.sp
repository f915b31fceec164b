* Pseudo-NMOS inverter: low level and static current against the load width

* A 2 um nfet_01v8 with its gate high is pulled up by an always-on pfet_01v8 of each width,
* side by side in one session, as in the reference document's table.

VPWR vpwr 0 {vdd}
VIN in 0 {vdd}

Vs042 s042 0 {vdd}
XP042 y042 0 s042 s042 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN042 y042 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Vs050 s050 0 {vdd}
XP050 y050 0 s050 s050 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN050 y050 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Vs075 s075 0 {vdd}
XP075 y075 0 s075 s075 sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XN075 y075 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Vs100 s100 0 {vdd}
XP100 y100 0 s100 s100 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN100 y100 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Vs150 s150 0 {vdd}
XP150 y150 0 s150 s150 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN150 y150 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Vs200 s200 0 {vdd}
XP200 y200 0 s200 s200 sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN200 y200 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

.control
set num_threads=1
op
foreach width 042 050 075 100 150 200
  let low = v(y$width)*1e3
  let current = -i(vs$width)*1e6
  echo "low_mv_w$width = $&low"
  echo "current_ua_w$width = $&current"
end
.endc

.end
