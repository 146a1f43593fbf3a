* ------------------------------------------------------------------------------------------------
* lpf bench: discharge of vctrl and C1 after en falls
* ------------------------------------------------------------------------------------------------
* discharge_us = time from en's fall until vctrl and C1's voltage (vctrl - nb) are both below 10 mV
* (row lpf_discharge), from both at VDD - 0.5 V as at lock; at code 1, R1's largest level.

.param tfall=100n

* ---- supply; en high (switches off) until tfall, then falls in 50 ps; code 1 (icp2..0 = 001) ----
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {tfall} {vdd} {tfall+50p} 0)
vc0 icp0 0 {vdd}
vc1 icp1 0 0
vc2 icp2 0 0

* ---- the filter, charged to the lock voltage by .ic (the operating point holds vctrl there, and nb
* at vss through R1) ----
xdut vctrl en icp0 icp1 icp2 vdd 0 lpf
.ic v(vctrl)={vdd-0.5} v(xdut.nb)=0

.tran 2n 5u 0 5n

.control
set num_threads=1
run
* measures preset to -1: a failed one keeps its old value
let tv = -1
let tc = -1
let ten = -1
let v0v = -1
let v0c = -1
let vhalf = v(vdd)[0] / 2
meas tran ten when v(en)=$&vhalf fall=1
meas tran tv when v(vctrl)=0.01 fall=last
let vc1 = v(vctrl) - v(xdut.nb)
meas tran tc when vc1=0.01 fall=last
meas tran v0v find v(vctrl) at=90n
meas tran v0c find vc1 at=90n
let vlock = v(vdd)[0] - 0.5
let vend = v(vctrl)[length(v(vctrl)) - 1]
let cend = vc1[length(vc1) - 1]
let tdis = tv
if tc gt tv
  let tdis = tc
end
let dis = (tdis - ten) * 1e6
* both nodes held at the lock voltage before en falls, en's fall found, both crossings found, and
* both nodes still below 10 mV at the end (so the last crossing is the final one)
let okv = (abs(v0v - vlock) lt 5m) and (abs(v0c - vlock) lt 5m)
let okt = (ten gt 0) and (tv gt ten) and (tc gt ten)
let oke = (abs(vend) lt 0.01) and (abs(cend) lt 0.01)
if okv and okt and oke
  echo "discharge_us = $&dis"
else
  echo "lpf bench: a measure failed (start $&okv, crossings $&okt, end $&oke)"
end
.endc
.end
