* HEIPL v2i_ac bench: the V-to-I's pole, for the loop bench
* v2i drives the ring's bias load (a vco instance, en high, at its DC point); vctrl at vdd/2,
* near lock (f ~ 300 MHz at tt). AC of vctrl -> vbn and vctrl -> vbp (each the gate of a 1:1
* mirror of the ring current); v2i_pole_mhz is the lower of the two -3 dB frequencies.
* Ideal 10 uA sink on ib_v2i stands in for bias.
ven en 0 {vdd}
vdd vd 0 {vdd}
vc c 0 {vdd/2} ac 1
ib ib 0 10u
xv c ib en vbp vbn vd 0 v2i
xo vbp vbn en ring vd 0 vco
.ac dec 40 1e3 1e10
.control
set num_threads=1
run
* -3 dB points against the 1 kHz gain; a failed measure leaves its vector undefined and
* the print below then errors, which voids the run
meas ac gn0 find vdb(vbn) at=1e3
meas ac gp0 find vdb(vbp) at=1e3
let thn = gn0 - 3
let thp = gp0 - 3
meas ac fpn when vdb(vbn)=$&thn fall=1
meas ac fpp when vdb(vbp)=$&thp fall=1
let v2i_pole_mhz = min(fpn, fpp)/1e6
print v2i_pole_mhz
.endc
.end
