* ------------------------------------------------------------------------------------------------
* vco_high bench: the drawn vco leaf's top of range, vctrl = VDD - 0.5 V, read once settled
* ------------------------------------------------------------------------------------------------
* The one copy of benches/vco.sp that row vco_high_end reads (signoff/vco.toml), so that the drawn
* core's nine corner-temperature runs simulate one leaf, not seven. The same start: en high from
* the operating point (the V2I at its settled bias), the ring's node held low there (.ic), settled
* from the third rising edge; six periods from there.

* ---- supply, en, the control voltage and the ideal 10 uA sink on ib_v2i ----
vd d 0 {vdd}
vhi en 0 {vdd}
vtop ctl 0 {vdd-0.5}
isink ib 0 10u

* ---- the leaf, clk_out into the buffer's specified 200 fF ----
xv ctl ib en out d 0 vco
cout out 0 200f
.ic v(xv.ring)=0

.control
set num_threads=1
save v(out) v(en)
* 34 ns holds the ninth rising edge down to 290 MHz (the row's floor is 330 MHz)
tran 10p 34n 0 20p
let th = v(en)[0] / 2
let t3 = -1
let t9 = -1
meas tran t3 when v(out)=$&th rise=3
meas tran t9 when v(out)=$&th rise=9
if (t3 gt 0) and (t9 gt t3)
  let f_vmax = 6 / (t9 - t3) / 1e6
  echo "f_vmax_mhz = $&f_vmax"
else
  echo "vco_high bench: a measure failed; no figure"
end
.endc
.end
