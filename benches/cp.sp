* ------------------------------------------------------------------------------------------------
* cp bench: up/down matching over the control window, code 4
* ------------------------------------------------------------------------------------------------
* Rows cp_mismatch and cp_mismatch_random; also the DR-1 start currents and the code-4 current (the
* leakage of vctrl is the model's, from its own run of the idle pump, filter and vco: heipl.modelparams).
* Two cp instances at code 4 (icp2 = 1, en = 1), each with opa_out and pgate joined, an ideal
* 10 uA sink on ib_cp standing in for the bias block, and its output held by the source vo through
* its own 0 V ammeter; static switch levels:
*   XP  up = 1 and dn = 1: its output current is Iup - Idn of one pump;
*   XU  up only: Iup, for the mean in the figure's denominator and for the DR-1 currents.
* The matching is taken inside one instance (XP), not between an up-only and a down-only copy:
* in the mismatch run each instance draws its own mismatch (its own replica, op-amp and bias
* mirrors), so two copies would give the spread between two pumps. Each source sees the same
* drain voltage (vctrl, through its switch) with up and dn both on as with one of them on, so
* Iup - Idn is the one that up-only and down-only states would give. The mean (Iup + Idn)/2 =
* Iup - (Iup - Idn)/2 takes Iup from XU; the spread between instances (~0.2 % sigma, 30-sample
* run) moves only the denominator. (In XU the idle down current has nowhere to go but the dump
* follower, which cannot source it, so XU's dmp sits near 0 V; its up current, steered to vo, is
* unaffected.)
* vo is a staircase, not a .dc sweep: with signoff's ngspice settings (ngbehavior=hsa) every .dc or
* alter/op point of this high-gain loop restarts with gmin stepping (2.3 min a corner), while a
* transient carries the solution from step to step. vo starts at VDD-0.5 V (operating point, held
* 2 us), descends through the window in 20 equal steps of (VDD-1)/20 (40 mV at 1.8 V, <= 49 mV at
* every corner, review DR-2), each held 1.5 us (the op-amp loop crosses over at >= 1.6 MHz and its
* zero's time constant is 0.2 us: 7.5 of them), then 0.25 V (8 us) and 0 V (4 us); each current is
* read 20 ns before its step ends, so the replica's lag behind a
* moving vctrl (C_rep*dV/dt) does not enter.
* Prints: mismatch_pct = max |Iup - Idn| / ((Iup + Idn)/2) * 100 over the 21 window points;
*         iup_0v_ua, iup_0v25_ua = up current with the output at 0 V and 0.25 V (DR-1);
*         icp_ua = (Iup + Idn)/2 at the window point nearest VDD/2 (code 4 = 40 uA +-10 %).

vdd vdd 0 {vdd}
vo vo 0 pwl(0 {vdd-0.5-0*(vdd-1)/20}
+ 2.00u {vdd-0.5-0*(vdd-1)/20} 2.01u {vdd-0.5-1*(vdd-1)/20}
+ 3.50u {vdd-0.5-1*(vdd-1)/20} 3.51u {vdd-0.5-2*(vdd-1)/20}
+ 5.00u {vdd-0.5-2*(vdd-1)/20} 5.01u {vdd-0.5-3*(vdd-1)/20}
+ 6.50u {vdd-0.5-3*(vdd-1)/20} 6.51u {vdd-0.5-4*(vdd-1)/20}
+ 8.00u {vdd-0.5-4*(vdd-1)/20} 8.01u {vdd-0.5-5*(vdd-1)/20}
+ 9.50u {vdd-0.5-5*(vdd-1)/20} 9.51u {vdd-0.5-6*(vdd-1)/20}
+ 11.00u {vdd-0.5-6*(vdd-1)/20} 11.01u {vdd-0.5-7*(vdd-1)/20}
+ 12.50u {vdd-0.5-7*(vdd-1)/20} 12.51u {vdd-0.5-8*(vdd-1)/20}
+ 14.00u {vdd-0.5-8*(vdd-1)/20} 14.01u {vdd-0.5-9*(vdd-1)/20}
+ 15.50u {vdd-0.5-9*(vdd-1)/20} 15.51u {vdd-0.5-10*(vdd-1)/20}
+ 17.00u {vdd-0.5-10*(vdd-1)/20} 17.01u {vdd-0.5-11*(vdd-1)/20}
+ 18.50u {vdd-0.5-11*(vdd-1)/20} 18.51u {vdd-0.5-12*(vdd-1)/20}
+ 20.00u {vdd-0.5-12*(vdd-1)/20} 20.01u {vdd-0.5-13*(vdd-1)/20}
+ 21.50u {vdd-0.5-13*(vdd-1)/20} 21.51u {vdd-0.5-14*(vdd-1)/20}
+ 23.00u {vdd-0.5-14*(vdd-1)/20} 23.01u {vdd-0.5-15*(vdd-1)/20}
+ 24.50u {vdd-0.5-15*(vdd-1)/20} 24.51u {vdd-0.5-16*(vdd-1)/20}
+ 26.00u {vdd-0.5-16*(vdd-1)/20} 26.01u {vdd-0.5-17*(vdd-1)/20}
+ 27.50u {vdd-0.5-17*(vdd-1)/20} 27.51u {vdd-0.5-18*(vdd-1)/20}
+ 29.00u {vdd-0.5-18*(vdd-1)/20} 29.01u {vdd-0.5-19*(vdd-1)/20}
+ 30.50u {vdd-0.5-19*(vdd-1)/20} 30.51u {vdd-0.5-20*(vdd-1)/20}
+ 32.00u {vdd-0.5-20*(vdd-1)/20} 32.01u 0.25
+ 40.00u 0.25 40.01u 0
+ 44.00u 0)
vhi hi 0 {vdd}
vlo lo 0 0

* ports: up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss
* both on: up=1 upb=0 dn=1 dnb=0
XP hi lo hi lo lo lo hi hi ibp vop opp opp vdd 0 cp
vmp vo vop 0
ip ibp 0 10u
* up only: up=1 upb=0 dn=0 dnb=1
XU hi lo lo hi lo lo hi hi ibu vou opu opu vdd 0 cp
vmu vo vou 0
iu ibu 0 10u

.tran 20n 44.00u 0 50n

.control
set num_threads=1
run
linearize v(vdd) v(vo) i(vmp) i(vmu)
* window point k (k = 0 at VDD-0.5 V) is read at index 99 + 75*k of the 20 ns grid, 20 ns before
* its step ends; 0.25 V at 1999, 0 V at 2199
let nw = 21
let inet = vector(nw)
let iu = vector(nw)
let vw = vector(nw)
let k = 0
while k lt nw
  let j = 99 + 75 * k
  let inet[k] = -i(vmp)[j]
  let iu[k] = -i(vmu)[j]
  let vw[k] = v(vo)[j]
  let k = k + 1
end
* the window points must be where they were meant to be: VDD-0.5 first, 0.5 last
let vtop = v(vdd)[0] - 0.5
let okw = (abs(vw[0] - vtop) lt 1e-3) and (abs(vw[nw - 1] - 0.5) lt 1e-3)
let imean = iu - inet / 2
let err = abs(inet) / imean * 100
let mism = vecmax(err)
let imid = imean[10] * 1e6
let i025 = -i(vmu)[1999] * 1e6
let v025 = v(vo)[1999]
let i0 = -i(vmu)[2199] * 1e6
let v0 = v(vo)[2199]
let okl = (abs(v025 - 0.25) lt 1e-3) and (abs(v0) lt 1e-3)
print vw inet iu err
if okw
  echo "mismatch_pct = $&mism"
  echo "icp_ua = $&imid"
end
if okl
  echo "iup_0v25_ua = $&i025"
  echo "iup_0v_ua = $&i0"
end
.endc
.end
