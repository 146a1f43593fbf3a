* ------------------------------------------------------------------------------------------------
* vco bench: the vco leaf at seven control voltages, each read once settled
* ------------------------------------------------------------------------------------------------

* ---- control voltages: 0 (the offset), 0.5 V and vdd - 0.5 V (the rows), vdd (the ceiling),
* vdd/2 -+ 0.1 V (Kvco where the loop locks near 300 MHz) and vdd/2 (power) ----
vc0 c0 0 0
vc1 c1 0 0.5
vc2 c2 0 {vdd/2-0.1}
vc3 c3 0 {vdd/2+0.1}
vc4 c4 0 {vdd-0.5}
vc5 c5 0 {vdd}
vc6 c6 0 {vdd/2}

* ---- one supply a copy, so the vdd/2 copy's power is its own ----
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
vd6 d6 0 {vdd}

* ---- copies: ideal 10 uA sink on ib_v2i (for bias), clk_out into 200 fF ----
* en high from the operating point, so each V2I starts at its settled bias, and each ring starts
* from its node held low there (.ic): settled from the third rising edge (0.02 % at worst, ff,
* 125 C, 0 V). With en rising at 1 ns the 0.5 V copy's pin node took 80 ns to discharge and read
* 2.9 % low over 40-120 ns (tt, 27 C; saved pin, vbn, vbp)
ven en 0 {vdd}
xo0 c0 ib0 en k0 d0 0 vco
ib0 ib0 0 10u
cl0 k0 0 200f
.ic v(xo0.ring)=0
xo1 c1 ib1 en k1 d1 0 vco
ib1 ib1 0 10u
cl1 k1 0 200f
.ic v(xo1.ring)=0
xo2 c2 ib2 en k2 d2 0 vco
ib2 ib2 0 10u
cl2 k2 0 200f
.ic v(xo2.ring)=0
xo3 c3 ib3 en k3 d3 0 vco
ib3 ib3 0 10u
cl3 k3 0 200f
.ic v(xo3.ring)=0
xo4 c4 ib4 en k4 d4 0 vco
ib4 ib4 0 10u
cl4 k4 0 200f
.ic v(xo4.ring)=0
xo5 c5 ib5 en k5 d5 0 vco
ib5 ib5 0 10u
cl5 k5 0 200f
.ic v(xo5.ring)=0
xo6 c6 ib6 en k6 d6 0 vco
ib6 ib6 0 10u
cl6 k6 0 200f
.ic v(xo6.ring)=0

.control
set num_threads=1
save v(en) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) i(vd6)
* 44 ns holds the slowest copy's fourth rising edge (98 MHz: 0 V at ss, 38 ns)
tran 10p 44n 0 20p
let vdd = v(en)[0]
let th = vdd / 2
* each copy from its third rising edge of clk_out: one period for the slow copies (0 V, 0.5 V),
* six for the others; a failed measure keeps its old value, so each starts at -1
let ta0 = -1
let tb0 = -1
let ta1 = -1
let tb1 = -1
let ta2 = -1
let tb2 = -1
let ta3 = -1
let tb3 = -1
let ta4 = -1
let tb4 = -1
let ta5 = -1
let tb5 = -1
let ta6 = -1
let tb6 = -1
let hx1 = -1
let ia6 = 1
meas tran ta0 when v(k0)=$&th rise=3
meas tran tb0 when v(k0)=$&th rise=4
meas tran ta1 when v(k1)=$&th rise=3
meas tran tb1 when v(k1)=$&th rise=4
meas tran ta2 when v(k2)=$&th rise=3
meas tran tb2 when v(k2)=$&th rise=9
meas tran ta3 when v(k3)=$&th rise=3
meas tran tb3 when v(k3)=$&th rise=9
meas tran ta4 when v(k4)=$&th rise=3
meas tran tb4 when v(k4)=$&th rise=9
meas tran ta5 when v(k5)=$&th rise=3
meas tran tb5 when v(k5)=$&th rise=9
meas tran ta6 when v(k6)=$&th rise=3
meas tran tb6 when v(k6)=$&th rise=9
* duty at 0.5 V: the high time that starts at the measured rising edge
meas tran hx1 trig v(k1) val=$&th rise=3 targ v(k1) val=$&th fall=1 td=$&ta1
meas tran ia6 avg i(vd6) from=$&ta6 to=$&tb6
let okt = (ta0 gt 0) and (tb0 gt ta0) and (ta1 gt 0) and (tb1 gt ta1) and (ta2 gt 0) and (tb2 gt ta2)
let okt = okt and (ta3 gt 0) and (tb3 gt ta3) and (ta4 gt 0) and (tb4 gt ta4) and (ta5 gt 0) and (tb5 gt ta5)
let okt = okt and (ta6 gt 0) and (tb6 gt ta6)
let okd = (hx1 gt 0) and (hx1 lt tb1 - ta1) and (ia6 lt 0)
if okt and okd
  let f_v0 = 1 / (tb0 - ta0) / 1e6
  let f_vmin = 1 / (tb1 - ta1) / 1e6
  let f_vmax = 6 / (tb4 - ta4) / 1e6
  let f_vdd = 6 / (tb5 - ta5) / 1e6
  let f_mid = 6 / (tb6 - ta6) / 1e6
  let kvco = (6 / (tb3 - ta3) - 6 / (tb2 - ta2)) / 1e6 / 0.2
  let duty = 100 * hx1 / (tb1 - ta1)
  let p_mid = -ia6 * vdd * 1e3
  echo "f_v0_mhz = $&f_v0"
  echo "f_vmin_mhz = $&f_vmin"
  echo "f_vmax_mhz = $&f_vmax"
  echo "f_vdd_mhz = $&f_vdd"
  echo "f_mid_mhz = $&f_mid"
  echo "kvco_mhz_v = $&kvco"
  echo "duty_pct = $&duty"
  echo "p_mid_mw = $&p_mid"
else
  echo "vco bench: a measure failed; no figure"
end
.endc
.end
