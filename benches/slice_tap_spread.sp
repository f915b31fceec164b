* Tap-to-tap delay of the upright and flipped slice blocks, each averaged over both edges

* Seven extracted slices are stacked as in the datapath. Each TAP drives the A of the slice above
* and each BIT the NEXT of the slice below. The first two slices shape the edge and the last one
* is a load, so the four between them are driven and loaded as in the line. With one slice before
* them the first of the four still ran about 1 ps faster than the third. STOP is held low, which
* leaves every master open, as before a conversion.
.param t0=0 t1=0

VPWR vpwr 0 {vdd}
VT0 t0 0 {t0*vdd}
VT1 t1 0 {t1*vdd}
VSTOP stop 0 0
VNEXT b5 0 0
VIN in 0 pwl(0 0 200p 0 240p {vdd} 1.4n {vdd} 1.44n 0)

* SLICES
* port order: A T0 T1 STOP TAP BIT NEXT HOT VGND VPWR
xpre in t0 t1 stop sp bpre bsrc hpre 0 vpwr ke12_slice_up
xsrc sp t0 t1 stop s0 bsrc b0 hsrc 0 vpwr ke12_slice_dn
xu0 s0 t0 t1 stop s1 b0 b1 h0 0 vpwr ke12_slice_up
xd0 s1 t0 t1 stop s2 b1 b2 h1 0 vpwr ke12_slice_dn
xu1 s2 t0 t1 stop s3 b2 b3 h2 0 vpwr ke12_slice_up
xd1 s3 t0 t1 stop s4 b3 b4 h3 0 vpwr ke12_slice_dn
xend s4 t0 t1 stop s5 b4 b5 h4 0 vpwr ke12_slice_up

* The largest step is stated, because halving it moves no delay by 0.25 ps (the step test).
.tran 2p 2.6n 0 2p

.control
set num_threads=1
run
let half = v(vpwr)[0]/2

* Each stage's delay with its tap rising and falling, from the tap below to its own.
meas tran u0_rise trig v(s0) val=$&half fall=1 targ v(s1) val=$&half rise=1
meas tran u0_fall trig v(s0) val=$&half rise=1 targ v(s1) val=$&half fall=1
meas tran d0_rise trig v(s1) val=$&half fall=1 targ v(s2) val=$&half rise=1
meas tran d0_fall trig v(s1) val=$&half rise=1 targ v(s2) val=$&half fall=1
meas tran u1_rise trig v(s2) val=$&half fall=1 targ v(s3) val=$&half rise=1
meas tran u1_fall trig v(s2) val=$&half rise=1 targ v(s3) val=$&half fall=1
meas tran d1_rise trig v(s3) val=$&half fall=1 targ v(s4) val=$&half rise=1
meas tran d1_fall trig v(s3) val=$&half rise=1 targ v(s4) val=$&half fall=1

let up0_ps = (u0_rise + u0_fall)/2*1e12
let dn0_ps = (d0_rise + d0_fall)/2*1e12
let up1_ps = (u1_rise + u1_fall)/2*1e12
let dn1_ps = (d1_rise + d1_fall)/2*1e12
echo "up0_ps = $&up0_ps"
echo "dn0_ps = $&dn0_ps"
echo "up1_ps = $&up1_ps"
echo "dn1_ps = $&dn1_ps"

* LOAD SPREAD
let delays = vector(4)
let delays[0] = up0_ps
let delays[1] = dn0_ps
let delays[2] = up1_ps
let delays[3] = dn1_ps
let largest = vecmax(delays)
let smallest = vecmin(delays)
let spread = 100*(largest - smallest)/mean(delays)
echo "load_spread_pct = $&spread"
.endc

.end
