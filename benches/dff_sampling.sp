* ke12_dff_1 sampling instants for a rising and a falling D, against the delay stage

* The instant is the latest D edge before the rising CLK edge (at 3 ns) for which Q still
* takes the new value, found by bisection with a fixed count of halvings between D at 2.0 ns,
* which must pass, and D at 3.3 ns, which must fail. Q passes when it lies within 10% of the
* new rail at 4.5 ns. Edges are 50 ps ramps, and Q and Q_N carry 5 fF each.
.param old=0 td=2.0n

VPWR vpwr 0 {vdd}
VCLK clk 0 pwl(0 0 0.475n 0 0.525n {vdd} 1.475n {vdd} 1.525n 0 2.975n 0 3.025n {vdd})
VD d 0 pwl(0 {old*vdd} {td-25p} {old*vdd} {td+25p} {(1-old)*vdd})
xdut clk d q qn 0 0 vpwr vpwr ke12_dff_1
cq q 0 5f
cqn qn 0 5f

* DELAY STAGE AT CODE 0
* Driven by a stage and loaded by a stage, a sampler's D input and 2 fF of tap wire.
VIN in 0 pwl(0 0 0.2n 0 0.24n {vdd} 2.2n {vdd} 2.24n 0)
xsrc in 0 0 0 0 vpwr vpwr a ke12_dlytrim_1
xstage a 0 0 0 0 vpwr vpwr y ke12_dlytrim_1
xnext y 0 0 0 0 vpwr vpwr z ke12_dlytrim_1
xsample 0 y qs qns 0 0 vpwr vpwr ke12_dff_1
cy y 0 2f
cz z 0 2f

.tran 2p 4.5n 0 20p

.control
set num_threads=1
set bracket = 1

* Vectors live in the plot of one run, so every value kept across runs is a variable.

* STAGE DELAY
alterparam old=0
alterparam td=2.0n
reset
run
let half = v(vpwr)[0]/2
meas tran stage_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran stage_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let stage = (stage_fall + stage_rise)/2*1e12
set stage_ps = "$&stage"

foreach old 0 1
  alterparam old=$old

  * CLOCK TO Q
  alterparam td=2.0n
  reset
  run
  let half = v(vpwr)[0]/2
  if $old = 0
    meas tran clk_q when v(q)=$&half rise=1 from=2.9n
  else
    meas tran clk_q when v(q)=$&half fall=1 from=2.9n
  end
  let clk_q_ps = (clk_q - 3.0e-9)*1e12
  echo "clk_to_q_old{$old}_ps = $&clk_q_ps"

  * BISECTION
  set pass = 2.0e-9
  set fail = 3.3e-9
  foreach end 0 1
    if $end = 0
      alterparam td=$pass
    else
      alterparam td=$fail
    end
    reset
    run
    let full = v(vpwr)[0]
    let final = v(q)[length(v(q)) - 1]
    if $old = 0
      let ok = final gt 0.9*full
    else
      let ok = final lt 0.1*full
    end
    if $end = 0
      if ok eq 0
        set bracket = 0
      end
    else
      if ok eq 1
        set bracket = 0
      end
    end
  end
  repeat 20
    let middle = ($pass + $fail)/2
    set middle = "$&middle"
    alterparam td=$middle
    reset
    run
    let full = v(vpwr)[0]
    let final = v(q)[length(v(q)) - 1]
    if $old = 0
      let ok = final gt 0.9*full
    else
      let ok = final lt 0.1*full
    end
    if ok
      set pass = $middle
    else
      set fail = $middle
    end
  end
  let instant = (3.0e-9 - $pass)*1e12
  set instant{$old} = "$&instant"
end

* FIGURES
* They are printed only when both ends of the bracket behaved, so a broken bracket leaves the
* rows without a figure and fails them.
if $bracket = 1
  let rising = $instant0
  let falling = $instant1
  let difference = abs(rising - falling)
  let share = 100*difference/$stage_ps
  echo "instant_rise_ps = $&rising"
  echo "instant_fall_ps = $&falling"
  echo "instant_difference_ps = $&difference"
  echo "stage_delay_ps = $stage_ps"
  echo "instant_difference_stage_pct = $&share"
else
  echo "bracket_failed = 1"
end
.endc

.end
