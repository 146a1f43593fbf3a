* ------------------------------------------------------------------------------------------------
* vco bench: V2I, ring and buffer at fixed control voltages
* ------------------------------------------------------------------------------------------------
* Prints f_v0_mhz (vctrl 0, the offset), f_vmin_mhz (0.5 V), f_vmax_mhz (vdd-0.5 V),
* f_vdd_mhz (vdd), duty_pct (at 0.5 V), kvco_mhz_v (slope between vdd/2-0.1 and
* vdd/2+0.1, where the loop locks near 300 MHz), f_mid_mhz (vdd/2) and p_mid_mw (supply
* of the vdd/2 copy). Each copy: ideal 10 uA sink on ib_v2i (stands in for bias), en rises
* at 1 ns, clk_out into 200 fF; frequency over 8 periods of clk_out after 40 ns.
* Every figure comes from .meas; a failed measure voids the run.

.param vlo='vdd/2-0.1' vhi='vdd/2+0.1'

ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vc0 c0 0 0
vc1 c1 0 0.5
vc2 c2 0 {vlo}
vc3 c3 0 {vhi}
vc4 c4 0 {vdd-0.5}
vc5 c5 0 {vdd}
vc6 c6 0 {vdd/2}

* one supply per copy, so the vdd/2 copy's power is its own
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
vd6 d6 0 {vdd}

xv0 c0 ib0 en vbp0 vbn0 d0 0 v2i
xo0 vbp0 vbn0 en r0 d0 0 vco
xb0 r0 k0 d0 0 buf
ib0 ib0 0 10u
cl0 k0 0 200f

xv1 c1 ib1 en vbp1 vbn1 d1 0 v2i
xo1 vbp1 vbn1 en r1 d1 0 vco
xb1 r1 k1 d1 0 buf
ib1 ib1 0 10u
cl1 k1 0 200f

xv2 c2 ib2 en vbp2 vbn2 d2 0 v2i
xo2 vbp2 vbn2 en r2 d2 0 vco
xb2 r2 k2 d2 0 buf
ib2 ib2 0 10u
cl2 k2 0 200f

xv3 c3 ib3 en vbp3 vbn3 d3 0 v2i
xo3 vbp3 vbn3 en r3 d3 0 vco
xb3 r3 k3 d3 0 buf
ib3 ib3 0 10u
cl3 k3 0 200f

xv4 c4 ib4 en vbp4 vbn4 d4 0 v2i
xo4 vbp4 vbn4 en r4 d4 0 vco
xb4 r4 k4 d4 0 buf
ib4 ib4 0 10u
cl4 k4 0 200f

xv5 c5 ib5 en vbp5 vbn5 d5 0 v2i
xo5 vbp5 vbn5 en r5 d5 0 vco
xb5 r5 k5 d5 0 buf
ib5 ib5 0 10u
cl5 k5 0 200f

xv6 c6 ib6 en vbp6 vbn6 d6 0 v2i
xo6 vbp6 vbn6 en r6 d6 0 vco
xb6 r6 k6 d6 0 buf
ib6 ib6 0 10u
cl6 k6 0 200f

.options savecurrents=0
.save v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) i(vd6)
.tran 10p 160n 0 20p

* eight periods of clk_out after 40 ns at each control voltage
.meas tran ta0 when v(k0)='vdd/2' rise=1 td=40n
.meas tran tb0 when v(k0)='vdd/2' rise=9 td=40n
.meas tran ta1 when v(k1)='vdd/2' rise=1 td=40n
.meas tran tb1 when v(k1)='vdd/2' rise=9 td=40n
.meas tran ta2 when v(k2)='vdd/2' rise=1 td=40n
.meas tran tb2 when v(k2)='vdd/2' rise=9 td=40n
.meas tran ta3 when v(k3)='vdd/2' rise=1 td=40n
.meas tran tb3 when v(k3)='vdd/2' rise=9 td=40n
.meas tran ta4 when v(k4)='vdd/2' rise=1 td=40n
.meas tran tb4 when v(k4)='vdd/2' rise=9 td=40n
.meas tran ta5 when v(k5)='vdd/2' rise=1 td=40n
.meas tran tb5 when v(k5)='vdd/2' rise=9 td=40n
.meas tran ta6 when v(k6)='vdd/2' rise=1 td=40n
.meas tran tb6 when v(k6)='vdd/2' rise=9 td=40n
* duty at 0.5 V: two high times (rise k to fall k, or to fall k+1 when the
* record starts high), against the eight periods measured above
.meas tran hx1 trig v(k1) val='vdd/2' rise=1 td=40n targ v(k1) val='vdd/2' fall=1 td=40n
.meas tran hy1 trig v(k1) val='vdd/2' rise=1 td=40n targ v(k1) val='vdd/2' fall=2 td=40n
.meas tran hz1 trig v(k1) val='vdd/2' rise=8 td=40n targ v(k1) val='vdd/2' fall=8 td=40n
.meas tran hw1 trig v(k1) val='vdd/2' rise=8 td=40n targ v(k1) val='vdd/2' fall=9 td=40n
.meas tran ia6 avg i(vd6) from=40n to=160n

.meas tran f_v0_mhz param='8/(tb0-ta0)/1e6'
.meas tran f_vmin_mhz param='8/(tb1-ta1)/1e6'
.meas tran f_vmax_mhz param='8/(tb4-ta4)/1e6'
.meas tran f_vdd_mhz param='8/(tb5-ta5)/1e6'
.meas tran f_mid_mhz param='8/(tb6-ta6)/1e6'
.meas tran kvco_mhz_v param='(8/(tb3-ta3)-8/(tb2-ta2))/1e6/(vhi-vlo)'
.meas tran duty_pct param='100*((hx1>0 ? hx1 : hy1)+(hz1>0 ? hz1 : hw1))/2/((tb1-ta1)/8)'
.meas tran p_mid_mw param='-ia6*vdd*1e3'

.control
set num_threads=1
.endc
.end
