* ------------------------------------------------------------------------------------------------
* pfd_cp bench: PFD driving the pump at fixed phase offsets: net charge per cycle (review R-2)
* ------------------------------------------------------------------------------------------------
* Five copies of circuits/pfd.spice (offsets -300, -30, 0, +30, +300 ps) driving a cp at code 4
* (en = 1, its matching loop closed, opa_out joined to pgate, an ideal 10 uA sink on ib_cp), each
* output held by its own source at VDD/2 (the lock voltage is close to it at every corner: 0.8-1.0 V,
* vco bench), 50 MHz reference.
* Each line between them carries the top-level wire estimate of circuits/heipl.spice (10 fF).
* The pumps start from their DC operating point with the PFD disabled (up = dn = 0: idle, the
* matching loop settled); the PFD's en rises at 2 ns, ref's rising edges fall at 10 ns + k*20 ns and
* copy i's fb edges at the same times plus its offset: offset = t_fb - t_ref, so a positive offset
* (ref leading, fb late) gives a longer up pulse and charge into vctrl.
* Net charge per reference cycle: the mean current into the holding source over cycles 3-4
* (45 ... 85 ns, windows centred between edges) times one period, 20 ns. Not `meas integ`: on these
* spiky currents ngspice 45's meas INTEG reads up to 0.66 fC per three cycles away from its own
* integ() function and from `meas avg`, which agree with each other (design notes, "Real-number
* model").
* Prints gain_ua = least-squares slope of charge per cycle against offset (C/s, in uA; code 4: 40 uA),
*        offset_ps = the offset at zero net charge from that fit, and q0_fc = the charge per cycle at
*        zero offset, only if every copy's measure succeeded.

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2n 0 2.05n {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
vref ref 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)
* copy 0: offset -300 ps
vfb0 fb0 0 pulse(0 {vdd} 9700p 30p 30p 9.97n 20n)
XF0 ref fb0 en up0 upb0 dn0 dnb0 vdd 0 pfd
XC0 up0 upb0 dn0 dnb0 lo lo hi hi ib0 vc0 pg0 pg0 vdd 0 cp
cw0u up0 0 10f
cw0ub upb0 0 10f
cw0d dn0 0 10f
cw0db dnb0 0 10f
ib0 ib0 0 10u
vh0 vc0 0 {vdd/2}
* copy 1: offset -30 ps
vfb1 fb1 0 pulse(0 {vdd} 9970p 30p 30p 9.97n 20n)
XF1 ref fb1 en up1 upb1 dn1 dnb1 vdd 0 pfd
XC1 up1 upb1 dn1 dnb1 lo lo hi hi ib1 vc1 pg1 pg1 vdd 0 cp
cw1u up1 0 10f
cw1ub upb1 0 10f
cw1d dn1 0 10f
cw1db dnb1 0 10f
ib1 ib1 0 10u
vh1 vc1 0 {vdd/2}
* copy 2: offset 0 ps
vfb2 fb2 0 pulse(0 {vdd} 10000p 30p 30p 9.97n 20n)
XF2 ref fb2 en up2 upb2 dn2 dnb2 vdd 0 pfd
XC2 up2 upb2 dn2 dnb2 lo lo hi hi ib2 vc2 pg2 pg2 vdd 0 cp
cw2u up2 0 10f
cw2ub upb2 0 10f
cw2d dn2 0 10f
cw2db dnb2 0 10f
ib2 ib2 0 10u
vh2 vc2 0 {vdd/2}
* copy 3: offset 30 ps
vfb3 fb3 0 pulse(0 {vdd} 10030p 30p 30p 9.97n 20n)
XF3 ref fb3 en up3 upb3 dn3 dnb3 vdd 0 pfd
XC3 up3 upb3 dn3 dnb3 lo lo hi hi ib3 vc3 pg3 pg3 vdd 0 cp
cw3u up3 0 10f
cw3ub upb3 0 10f
cw3d dn3 0 10f
cw3db dnb3 0 10f
ib3 ib3 0 10u
vh3 vc3 0 {vdd/2}
* copy 4: offset 300 ps
vfb4 fb4 0 pulse(0 {vdd} 10300p 30p 30p 9.97n 20n)
XF4 ref fb4 en up4 upb4 dn4 dnb4 vdd 0 pfd
XC4 up4 upb4 dn4 dnb4 lo lo hi hi ib4 vc4 pg4 pg4 vdd 0 cp
cw4u up4 0 10f
cw4ub upb4 0 10f
cw4d dn4 0 10f
cw4db dnb4 0 10f
ib4 ib4 0 10u
vh4 vc4 0 {vdd/2}

.tran 5p 86n 0 20p

.control
set num_threads=1
run
let n = 5
let x = vector(n)
let q = vector(n)
let nok = 0
let x[0] = -300e-12
let qq = -1e9
meas tran qq avg i(vh0) from=45n to=85n
if qq > -1e8
  let q[0] = qq * 20e-9
  let nok = nok + 1
end
let x[1] = -30e-12
let qq = -1e9
meas tran qq avg i(vh1) from=45n to=85n
if qq > -1e8
  let q[1] = qq * 20e-9
  let nok = nok + 1
end
let x[2] = 0e-12
let qq = -1e9
meas tran qq avg i(vh2) from=45n to=85n
if qq > -1e8
  let q[2] = qq * 20e-9
  let nok = nok + 1
end
let x[3] = 30e-12
let qq = -1e9
meas tran qq avg i(vh3) from=45n to=85n
if qq > -1e8
  let q[3] = qq * 20e-9
  let nok = nok + 1
end
let x[4] = 300e-12
let qq = -1e9
meas tran qq avg i(vh4) from=45n to=85n
if qq > -1e8
  let q[4] = qq * 20e-9
  let nok = nok + 1
end
* i(vh) is the current into the holding source's + terminal from vctrl: the pump's output current
* into vctrl (up positive)
let mx = mean(x)
let my = mean(q)
let sxy = mean((x - mx) * (q - my))
let sxx = mean((x - mx) * (x - mx))
let g = sxy / sxx
let b0 = my - g * mx
let gua = g * 1e6
let offps = -b0 / g * 1e12
let q0 = q[2] * 1e15
let qf = q * 1e15
print x qf
if nok = n
  echo "gain_ua = $&gua"
  echo "offset_ps = $&offps"
  echo "q0_fc = $&q0"
end
.endc
.end
