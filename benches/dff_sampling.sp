* ke12_dff_1 sampling instants for a rising and a falling D, with the datapath's edges

* D is the tap of a ke12_dlytrim_1 stage at each trim code, driven by a stage and loaded by the
* next stage, the sampler and 2 fF of tap wire, as in dlytrim_balance. CLK comes from STOP through
* ke12_inv_1 and ke12_inv_4, loaded as the STOP line: the five samplers of the deck, 13 more CLK
* pins (2.67 fF each in the typical Liberty) and 9 fF of wire. STOP itself is a 50 ps ramp. The
* instant is the latest D edge (50%) before the deciding CLK edge (50%) for which Q still takes
* the new value. It is found by a fixed count of halvings of the input's time, between one that
* must pass and one that must fail. Q passes when it lies within 10% of the new rail at 4.5 ns.
.param cwire=2f cstop=43.7f

VPWR vpwr 0 {vdd}
VT0 t0 0 0
VT1 t1 0 0
VSTOP stop 0 pwl(0 0 1n 0)
VIN in 0 pwl(0 0 1n 0 1.04n 0)

* DELAY LINE
* The input edge passes three inverting stages before the tap y, so y rises when the input falls.
xsrc in t0 t1 0 0 vpwr vpwr a0 ke12_dlytrim_1
xdrv a0 t0 t1 0 0 vpwr vpwr a ke12_dlytrim_1
xstage a t0 t1 0 0 vpwr vpwr y ke12_dlytrim_1
xnext y t0 t1 0 0 vpwr vpwr z ke12_dlytrim_1
xlast z t0 t1 0 0 vpwr vpwr z1 ke12_dlytrim_1

* STOP DRIVER
xstop1 stop 0 0 vpwr vpwr stopn ke12_inv_1
xstop4 stopn 0 0 vpwr vpwr clk ke12_inv_4
cstop clk 0 {cstop}

* SAMPLERS
xdut clk y q qn 0 0 vpwr vpwr ke12_dff_1
xsa0 clk a0 qa0 qna0 0 0 vpwr vpwr ke12_dff_1
xsa clk a qa qna 0 0 vpwr vpwr ke12_dff_1
xsz clk z qz qnz 0 0 vpwr vpwr ke12_dff_1
xsz1 clk z1 qz1 qnz1 0 0 vpwr vpwr ke12_dff_1
ca0 a0 0 {cwire}
ca a 0 {cwire}
cy y 0 {cwire}
cz z 0 {cwire}
cz1 z1 0 {cwire}

.tran 2p 4.5n 0 20p

.control
set num_threads=1
set bracket = 1
let full = @vpwr[dc]
set full = "$&full"

* STOP
* A first edge at 0.5 ns stores the old value, and the deciding edge starts at 2.975 ns. The
* 50 ps slew from 20 to 80% is a ramp of 83 ps.
set stop = "0 0 0.5e-9 0 0.583e-9 $full 1.5e-9 $full 1.583e-9 0 2.975e-9 0 3.058e-9 $full"

* Sources are changed by alter, which keeps the parsed circuit, and values kept across runs are
* variables, because every run makes a new plot.

foreach code 0 1 2 3
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
  end
  if $code = 1
    alter vt0 dc = $full
    alter vt1 dc = 0
  end
  if $code = 2
    alter vt0 dc = 0
    alter vt1 dc = $full
  end
  if $code = 3
    alter vt0 dc = $full
    alter vt1 dc = $full
  end

  * STAGE DELAY
  * A pulse passes the stage with CLK held low throughout, as in dlytrim_balance.
  alter @vstop[pwl] = [ 0 0 3.0e-9 0 ]
  alter @vin[pwl] = [ 0 0 2.0e-9 0 2.04e-9 $full 2.3e-9 $full 2.34e-9 0 ]
  destroy all
  tran 2p 3.0n 0 20p
  alter @vstop[pwl] = [ $stop ]
  let half = $full/2
  meas tran stage_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran stage_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  let stage = (stage_fall + stage_rise)/2*1e12
  set stage{$code} = "$&stage"

  * rising = 1: the input falls and y rises; rising = 0: y falls
  foreach rising 1 0
    if $rising = 1
      set from = $full
      set to = 0
    else
      set from = 0
      set to = $full
    end

    * BRACKET AND BISECTION
    * Run 0 must pass and run 1 must fail; the halvings follow.
    set pass = 2.3e-9
    set fail = 3.1e-9
    set trial = 0
    repeat 14
      if $trial = 0
        set time = $pass
      end
      if $trial = 1
        set time = $fail
      end
      if $trial > 1
        let middle = ($pass + $fail)/2
        set time = "$&middle"
      end
      let ramp_end = $time + 40e-12
      alter @vin[pwl] = [ 0 $from $time $from $&ramp_end $to ]
      destroy all
      tran 2p 4.5n 0 20p
      let final = v(q)[length(v(q)) - 1]
      if $rising = 1
        let ok = final gt 0.9*$full
      else
        let ok = final lt 0.1*$full
      end
      if $trial = 0
        if ok eq 0
          set bracket = 0
        end
      end
      if $trial = 1
        if ok eq 1
          set bracket = 0
        end
      end
      if $trial > 1
        if ok
          set pass = $time
        else
          set fail = $time
        end
      end
      let next = $trial + 1
      set trial = "$&next"
    end

    * INSTANT
    * Taken from the last passing run, between the 50% points of D and of CLK.
    let ramp_end = $pass + 40e-12
    alter @vin[pwl] = [ 0 $from $pass $from $&ramp_end $to ]
    destroy all
    tran 2p 4.5n 0 20p
    let half = $full/2
    meas tran clock_at when v(clk)=$&half rise=2
    if $rising = 1
      meas tran data_at when v(y)=$&half rise=1
    else
      meas tran data_at when v(y)=$&half fall=1
    end
    let instant = (clock_at - data_at)*1e12
    set instant{$rising} = "$&instant"
  end

  let difference = $instant1 - $instant0
  set difference{$code} = "$&difference"
  set rising{$code} = "$instant1"
  set falling{$code} = "$instant0"
end

* FIGURES
* They are printed only when every bracket behaved, so a broken bracket leaves the rows without
* a figure and fails them. The share is the worst code's difference over the code-0 stage delay.
if $bracket = 1
  echo "instant_rise_code0_ps = $rising0"
  echo "instant_fall_code0_ps = $falling0"
  echo "instant_difference_code0_ps = $difference0"
  echo "stage_delay_code0_ps = $stage0"
  echo "instant_rise_code1_ps = $rising1"
  echo "instant_fall_code1_ps = $falling1"
  echo "instant_difference_code1_ps = $difference1"
  echo "stage_delay_code1_ps = $stage1"
  echo "instant_rise_code2_ps = $rising2"
  echo "instant_fall_code2_ps = $falling2"
  echo "instant_difference_code2_ps = $difference2"
  echo "stage_delay_code2_ps = $stage2"
  echo "instant_rise_code3_ps = $rising3"
  echo "instant_fall_code3_ps = $falling3"
  echo "instant_difference_code3_ps = $difference3"
  echo "stage_delay_code3_ps = $stage3"
  let worst = abs($difference0)
  if abs($difference1) > worst
    let worst = abs($difference1)
  end
  if abs($difference2) > worst
    let worst = abs($difference2)
  end
  if abs($difference3) > worst
    let worst = abs($difference3)
  end
  let share = 100*worst/$stage0
  echo "instant_difference_worst_ps = $&worst"
  echo "instant_difference_stage_pct = $&share"
else
  echo "bracket_failed = 1"
end
.endc

.end
