* HEIPL bench pfd: reset pulse, up/dn skew, phase-step response, complements, power at 50 MHz
*
* Three copies of the pfd in one transient, each with its own supply source:
*   x0  ref and fb rise together          -> reset_ps, skew_ps, upb/dnb complement, power_uw
*   xp  ref leads fb by 50 ps             -> pw_up_p50_ps (up pulse: step + reset)
*   xm  fb leads ref by 50 ps             -> pw_dn_m50_ps (dn pulse: step + reset)
* gain_p50_ps / gain_m50_ps = how much the pulse grew over the zero-step pulse: about 50 ps
* when there is no dead zone. 50 MHz clocks with 50 ps edges (the divider's bridge ramps are
* <= 60 ps), en rising at 20 ns in the middle of the clocks' low phase; the clocks already
* run while en is low, and dis_max_mv is the highest up/dn level seen then (must stay ~0).
* Each output carries 250 fF, the pump's switch gates (8 units). Figures come from the third cycle
* after en (60-80 ns); power is averaged over two whole cycles (45-85 ns), from the pfd's
* own supply only (the clock sources' input charge belongs to the blocks that drive them).
*
* Run: signoff sim signoff/heipl.toml pfd --corner tt_1v80_27 (signoff supplies the models, the
* corner's temperature and vdd, and the pfd cell; the bench has no row of its own).
* Each figure is printed only if every measure it uses succeeded (failed measures keep the
* -1 they were preset to).


.param per=20n tr=50p step=50p

v0 vdd 0 {vdd}
vp vddp 0 {vdd}
vm vddm 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.05n {vdd})

* copy 0: together
vr0 ref0 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
vf0 fb0 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
x0 ref0 fb0 en up0 upb0 dn0 dnb0 vdd 0 pfd
c0u up0 0 250f
c0ub upb0 0 250f
c0d dn0 0 250f
c0db dnb0 0 250f

* copy p: ref leads by 50 ps
vrp refp 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
vfp fbp 0 pulse(0 {vdd} {5n+step} {tr} {tr} {per/2-tr} {per})
xp refp fbp en upp upbp dnp dnbp vddp 0 pfd
cpu upp 0 250f
cpub upbp 0 250f
cpd dnp 0 250f
cpdb dnbp 0 250f

* copy m: fb leads by 50 ps
vrm refm 0 pulse(0 {vdd} {5n+step} {tr} {tr} {per/2-tr} {per})
vfm fbm 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
xm refm fbm en upm upbm dnm dnbm vddm 0 pfd
cmu upm 0 250f
cmub upbm 0 250f
cmd dnm 0 250f
cmdb dnbm 0 250f

.tran 0.5p 90n 0 2p

.control
set num_threads=1
save v(vdd) i(v0) v(en) v(up0) v(upb0) v(dn0) v(dnb0) v(upp) v(dnp) v(upm) v(dnm)
run
let vh = v(vdd)[0]/2
let vs = v(vdd)[0]
* preset every measure, so a failed one is seen (it keeps its old value)
let t_upr = -1
let t_upf = -1
let t_dnr = -1
let t_dnf = -1
let t_ubf = -1
let t_ubr = -1
let t_dbf = -1
let t_dbr = -1
let tp_upr = -1
let tp_upf = -1
let tm_dnr = -1
let tm_dnf = -1
let iavg = 1
let dis_up = -1
let dis_dn = -1
meas tran t_upr when v(up0)=$&vh rise=1 td=60n
meas tran t_upf when v(up0)=$&vh fall=1 td=60n
meas tran t_dnr when v(dn0)=$&vh rise=1 td=60n
meas tran t_dnf when v(dn0)=$&vh fall=1 td=60n
meas tran t_ubf when v(upb0)=$&vh fall=1 td=60n
meas tran t_ubr when v(upb0)=$&vh rise=1 td=60n
meas tran t_dbf when v(dnb0)=$&vh fall=1 td=60n
meas tran t_dbr when v(dnb0)=$&vh rise=1 td=60n
meas tran tp_upr when v(upp)=$&vh rise=1 td=60n
meas tran tp_upf when v(upp)=$&vh fall=1 td=60n
meas tran tm_dnr when v(dnm)=$&vh rise=1 td=60n
meas tran tm_dnf when v(dnm)=$&vh fall=1 td=60n
meas tran iavg avg i(v0) from=45n to=85n
meas tran dis_up max v(upp) from=0 to=20n
meas tran dis_dn max v(dnp) from=0 to=20n
* together: overlap of up and dn, and up vs dn rise
if t_upr > 0 & t_upf > 0 & t_dnr > 0 & t_dnf > 0
  let tlast = t_upr
  if t_dnr > t_upr
    let tlast = t_dnr
  end
  let tfirst = t_upf
  if t_dnf < t_upf
    let tfirst = t_dnf
  end
  let reset_ps = (tfirst - tlast)*1e12
  let skew_ps = (t_upr - t_dnr)*1e12
  echo "reset_ps = $&reset_ps"
  echo "skew_ps = $&skew_ps"
  let pw0_up = t_upf - t_upr
  let pw0_dn = t_dnf - t_dnr
  if tp_upr > 0 & tp_upf > 0
    let pw_up_p50_ps = (tp_upf - tp_upr)*1e12
    let gain_p50_ps = (tp_upf - tp_upr - pw0_up)*1e12
    echo "pw_up_p50_ps = $&pw_up_p50_ps"
    echo "gain_p50_ps = $&gain_p50_ps"
  end
  if tm_dnr > 0 & tm_dnf > 0
    let pw_dn_m50_ps = (tm_dnf - tm_dnr)*1e12
    let gain_m50_ps = (tm_dnf - tm_dnr - pw0_dn)*1e12
    echo "pw_dn_m50_ps = $&pw_dn_m50_ps"
    echo "gain_m50_ps = $&gain_m50_ps"
  end
  * complements: worst crossing difference of upb/dnb against up/dn, both edges
  if t_ubf > 0 & t_ubr > 0 & t_dbf > 0 & t_dbr > 0
    let cmax = abs(t_ubf - t_upr)
    if abs(t_ubr - t_upf) > cmax
      let cmax = abs(t_ubr - t_upf)
    end
    if abs(t_dbf - t_dnr) > cmax
      let cmax = abs(t_dbf - t_dnr)
    end
    if abs(t_dbr - t_dnf) > cmax
      let cmax = abs(t_dbr - t_dnf)
    end
    let compl_ps = cmax*1e12
    echo "compl_ps = $&compl_ps"
  end
end
if iavg < 0
  let power_uw = -iavg*vs*1e6
  echo "power_uw = $&power_uw"
end
if dis_up > -0.5 & dis_dn > -0.5
  let dis_max_mv = dis_up*1e3
  if dis_dn > dis_up
    let dis_max_mv = dis_dn*1e3
  end
  echo "dis_max_mv = $&dis_max_mv"
end
.endc

.end
