* ke12_dlytrim_1 rise and fall balance at the four trim codes

* Each tap carries the next stage, a sampler's D input and 2 fF of wire: about 20 um of met1
* and met2 at 0.1 fF/um, the run between rows plus the branch to the sampler in its slice.
.param t0=0 t1=0 cwire=2f

VPWR vpwr 0 {vdd}
VT0 t0 0 {t0*vdd}
VT1 t1 0 {t1*vdd}
VSTOP stop 0 0
VIN in 0 pwl(0 0 200p 0 240p {vdd} 1.2n {vdd} 1.24n 0)

* DELAY LINE
xsrc in t0 t1 0 0 vpwr vpwr a0 ke12_dlytrim_1
xdrv a0 t0 t1 0 0 vpwr vpwr a ke12_dlytrim_1
xdut a t0 t1 0 0 vpwr vpwr y ke12_dlytrim_1
xnext y t0 t1 0 0 vpwr vpwr z ke12_dlytrim_1
xlast z t0 t1 0 0 vpwr vpwr z1 ke12_dlytrim_1

* TAP LOADS
* CLK is held low, so every master is open, as before STOP.
xsa0 stop a0 qa0 qna0 0 0 vpwr vpwr ke12_dff_1
xsa stop a qa qna 0 0 vpwr vpwr ke12_dff_1
xsy stop y qy qny 0 0 vpwr vpwr ke12_dff_1
xsz stop z qz qnz 0 0 vpwr vpwr ke12_dff_1
xsz1 stop z1 qz1 qnz1 0 0 vpwr vpwr ke12_dff_1
ca0 a0 0 {cwire}
ca a 0 {cwire}
cy y 0 {cwire}
cz z 0 {cwire}
cz1 z1 0 {cwire}

* The largest step is stated, because halving it moves no delay by 0.25 ps (the step test).
.tran 1p 2.2n 0 1p

.control
set num_threads=1
let delay = vector(4)
foreach code 0 1 2 3
  if $code = 0
    alterparam t0=0
    alterparam t1=0
  end
  if $code = 1
    alterparam t0=1
    alterparam t1=0
  end
  if $code = 2
    alterparam t0=0
    alterparam t1=1
  end
  if $code = 3
    alterparam t0=1
    alterparam t1=1
  end
  reset
  run
  let half = v(vpwr)[0]/2
  meas tran fall_s trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_s trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  let fall_ps = fall_s*1e12
  let rise_ps = rise_s*1e12
  let mismatch = 200*abs(rise_s - fall_s)/(rise_s + fall_s)
  echo "rise_code{$code}_ps = $&rise_ps"
  echo "fall_code{$code}_ps = $&fall_ps"
  echo "mismatch_code{$code}_pct = $&mismatch"
  let delay[$code] = (rise_ps + fall_ps)/2
end

* TRIM STEP AND RANGE
* Steps are taken on the mean of rise and fall, so a trim that does nothing or runs backwards
* shows as a step near zero or below it.
let step1 = delay[1] - delay[0]
let step2 = delay[2] - delay[1]
let step3 = delay[3] - delay[2]
let step_min = step1
if step2 < step_min
  let step_min = step2
end
if step3 < step_min
  let step_min = step3
end
let range = delay[3] - delay[0]
let delay0 = delay[0]
echo "delay_code0_ps = $&delay0"
echo "trim_step_min_ps = $&step_min"
echo "trim_range_ps = $&range"
.endc

.end
