* ke12_pnor8en_1 low level and ke12_inv_1 switching threshold, with the margin between them

* The margin is a quarter of the inverter's threshold less the highest low level of the ROM
* column with EN high and one input high. Each input is taken in turn, on a copy of the cell
* of its own.

VPWR vpwr 0 {vdd}
VEN en 0 {vdd}

* ROM COLUMN, ONE INPUT HIGH IN EACH COPY
xa0 vpwr 0 0 0 0 0 0 0 en 0 0 vpwr vpwr y0 ke12_pnor8en_1
xa1 0 vpwr 0 0 0 0 0 0 en 0 0 vpwr vpwr y1 ke12_pnor8en_1
xa2 0 0 vpwr 0 0 0 0 0 en 0 0 vpwr vpwr y2 ke12_pnor8en_1
xa3 0 0 0 vpwr 0 0 0 0 en 0 0 vpwr vpwr y3 ke12_pnor8en_1
xa4 0 0 0 0 vpwr 0 0 0 en 0 0 vpwr vpwr y4 ke12_pnor8en_1
xa5 0 0 0 0 0 vpwr 0 0 en 0 0 vpwr vpwr y5 ke12_pnor8en_1
xa6 0 0 0 0 0 0 vpwr 0 en 0 0 vpwr vpwr y6 ke12_pnor8en_1
xa7 0 0 0 0 0 0 0 vpwr en 0 0 vpwr vpwr y7 ke12_pnor8en_1

* INVERTER THRESHOLD
VA a 0 0
xinv a 0 0 vpwr vpwr ya ke12_inv_1

.control
set num_threads=1
op
let low = v(y0)
foreach node y1 y2 y3 y4 y5 y6 y7
  if v($node) gt low
    let low = v($node)
  end
end
let top = v(vpwr)
set low = "$&low"
set top = "$&top"
dc va 0 $top 1m
meas dc threshold when v(ya)=v(a)
let margin = threshold/4 - $low
echo "vm_v = $&threshold"
echo "vol_v = $low"
echo "low_margin_v = $&margin"
.endc

.end
