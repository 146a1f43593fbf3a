* ----------------------------------------------------------------
* pfd bench: reset pulse, skew, step gains, complements, power
* ----------------------------------------------------------------
* Four pfd copies in one transient, each on its own supply:
*   x0  ref and fb rise together -> reset_ps, skew_ps, complement offsets, swing_min_pct, power_uw
*   xp  ref leads fb by 50 ps    -> gain_p50_ps (up pulse growth over the 0 ps pulse)
*   xm  fb leads ref by 50 ps    -> gain_m50_ps (dn pulse growth); both ~50 with no dead zone
*   xh  as x0 with 55 fF a line  -> reset30_ps, skew30_ps, compl30_ps, swing_min30_pct, power30_uw
*                                   (a heavier load still works; the names keep their first load's 30)
* Each output of x0, xp, xm carries cl = 42 fF: the drawn pump loads up, upb, dn, dnb with
* 31.6, 31.4, 25.5 and 25.7 fF (switch gates, wiring and the MIM padding caps XCLUB, XCLDN, XCLDB;
* an AC run on the extracted pump, code 4, tt; 20.8 / 18.5 / 16.4 / 16.8 fF on the schematic), and
* the plan's top-level wire estimate adds 10 fF a line. The heavier copy's 55 fF is the heaviest
* line with twice the wire estimate and some margin.
* 50 MHz clocks with 50 ps edges (the divider's bridges ramp in <= 60 ps); en rises at 20 ns, mid low phase, with the
* clocks already running: dis_max_mv is the highest up/dn of copy xp while en is low. Figures from
* the third cycle after en (edges at 65 ns); power over two whole cycles (45-85 ns) from copy x0's
* supply alone (the clock sources' input charge belongs to the blocks that drive them).
* Levels: crossings at vdd/2, the pump-side swing midpoint. compl_* = complement crossing minus true
* crossing (upb fall - up rise, upb rise - up fall, likewise dnb/dn); compl_ps the worst magnitude.
* swing_min_pct: the least of the up, dn peaks and vdd minus the upb, dnb troughs during the
* 0 ps overlap, in % of vdd.
* Every figure is printed only if each measure it uses succeeded (measures are preset to -1).
* Run: signoff sim signoff/pfd.toml pfd --corner tt_1v80_27 --out build/pfd-work/tt

.param per=20n tr=50p step=50p cl=42f clh=55f

v0 vdd 0 {vdd}
vp vddp 0 {vdd}
vm vddm 0 {vdd}
vh vddh 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.05n {vdd})

* copy 0: together
vr0 ref0 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
vf0 fb0 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
x0 ref0 fb0 en up0 upb0 dn0 dnb0 vdd 0 pfd
c0u up0 0 {cl}
c0ub upb0 0 {cl}
c0d dn0 0 {cl}
c0db dnb0 0 {cl}

* copy p: ref leads by 50 ps
vrp refp 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
vfp fbp 0 pulse(0 {vdd} {5n+step} {tr} {tr} {per/2-tr} {per})
xp refp fbp en upp upbp dnp dnbp vddp 0 pfd
cpu upp 0 {cl}
cpub upbp 0 {cl}
cpd dnp 0 {cl}
cpdb dnbp 0 {cl}

* copy m: fb leads by 50 ps
vrm refm 0 pulse(0 {vdd} {5n+step} {tr} {tr} {per/2-tr} {per})
vfm fbm 0 pulse(0 {vdd} 5n {tr} {tr} {per/2-tr} {per})
xm refm fbm en upm upbm dnm dnbm vddm 0 pfd
cmu upm 0 {cl}
cmub upbm 0 {cl}
cmd dnm 0 {cl}
cmdb dnbm 0 {cl}

* copy h: together, 55 fF a line
xh ref0 fb0 en uph upbh dnh dnbh vddh 0 pfd
chu uph 0 {clh}
chub upbh 0 {clh}
chd dnh 0 {clh}
chdb dnbh 0 {clh}

.tran 0.5p 90n 0 2p

.control
set num_threads=1
save v(vdd) i(v0) i(vh) v(en) v(up0) v(upb0) v(dn0) v(dnb0) v(upp) v(dnp) v(upm) v(dnm)
+ v(uph) v(upbh) v(dnh) v(dnbh)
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
let iavg30 = 1
let dis_up = -1
let dis_dn = -1
let pk_up = -1
let pk_dn = -1
let tr_ub = -1
let tr_db = -1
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
meas tran iavg30 avg i(vh) from=45n to=85n
meas tran dis_up max v(upp) from=0 to=20n
meas tran dis_dn max v(dnp) from=0 to=20n
meas tran pk_up max v(up0) from=60n to=70n
meas tran pk_dn max v(dn0) from=60n to=70n
meas tran tr_ub min v(upb0) from=60n to=70n
meas tran tr_db min v(dnb0) from=60n to=70n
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
  * complements: signed crossing offsets of upb/dnb against up/dn, both edges, and the worst
  if t_ubf > 0 & t_ubr > 0 & t_dbf > 0 & t_dbr > 0
    let compl_up_r_ps = (t_ubf - t_upr)*1e12
    let compl_up_f_ps = (t_ubr - t_upf)*1e12
    let compl_dn_r_ps = (t_dbf - t_dnr)*1e12
    let compl_dn_f_ps = (t_dbr - t_dnf)*1e12
    echo "compl_up_r_ps = $&compl_up_r_ps"
    echo "compl_up_f_ps = $&compl_up_f_ps"
    echo "compl_dn_r_ps = $&compl_dn_r_ps"
    echo "compl_dn_f_ps = $&compl_dn_f_ps"
    let cmax = abs(compl_up_r_ps)
    if abs(compl_up_f_ps) > cmax
      let cmax = abs(compl_up_f_ps)
    end
    if abs(compl_dn_r_ps) > cmax
      let cmax = abs(compl_dn_r_ps)
    end
    if abs(compl_dn_f_ps) > cmax
      let cmax = abs(compl_dn_f_ps)
    end
    let compl_ps = cmax
    echo "compl_ps = $&compl_ps"
  end
end
* full swing during the 0 ps overlap
if pk_up > 0 & pk_dn > 0 & tr_ub > -0.5 & tr_db > -0.5
  let smin = pk_up
  if pk_dn < smin
    let smin = pk_dn
  end
  if vs - tr_ub < smin
    let smin = vs - tr_ub
  end
  if vs - tr_db < smin
    let smin = vs - tr_db
  end
  let swing_min_pct = smin/vs*100
  echo "swing_min_pct = $&swing_min_pct"
end
* copy h, 55 fF a line: the same figures with suffix 30
let t_upr30 = -1
let t_upf30 = -1
let t_dnr30 = -1
let t_dnf30 = -1
let t_ubf30 = -1
let t_ubr30 = -1
let t_dbf30 = -1
let t_dbr30 = -1
let pk_up30 = -1
let pk_dn30 = -1
let tr_ub30 = -1
let tr_db30 = -1
meas tran t_upr30 when v(uph)=$&vh rise=1 td=60n
meas tran t_upf30 when v(uph)=$&vh fall=1 td=60n
meas tran t_dnr30 when v(dnh)=$&vh rise=1 td=60n
meas tran t_dnf30 when v(dnh)=$&vh fall=1 td=60n
meas tran t_ubf30 when v(upbh)=$&vh fall=1 td=60n
meas tran t_ubr30 when v(upbh)=$&vh rise=1 td=60n
meas tran t_dbf30 when v(dnbh)=$&vh fall=1 td=60n
meas tran t_dbr30 when v(dnbh)=$&vh rise=1 td=60n
meas tran pk_up30 max v(uph) from=60n to=70n
meas tran pk_dn30 max v(dnh) from=60n to=70n
meas tran tr_ub30 min v(upbh) from=60n to=70n
meas tran tr_db30 min v(dnbh) from=60n to=70n
* together: overlap of up and dn, and up vs dn rise
if t_upr30 > 0 & t_upf30 > 0 & t_dnr30 > 0 & t_dnf30 > 0
  let tlast30 = t_upr30
  if t_dnr30 > t_upr30
    let tlast30 = t_dnr30
  end
  let tfirst30 = t_upf30
  if t_dnf30 < t_upf30
    let tfirst30 = t_dnf30
  end
  let reset30_ps = (tfirst30 - tlast30)*1e12
  let skew30_ps = (t_upr30 - t_dnr30)*1e12
  echo "reset30_ps = $&reset30_ps"
  echo "skew30_ps = $&skew30_ps"
  let pw0_up30 = t_upf30 - t_upr30
  let pw0_dn30 = t_dnf30 - t_dnr30
  * complements: signed crossing offsets of upb/dnb against up/dn, both edges, and the worst
  if t_ubf30 > 0 & t_ubr30 > 0 & t_dbf30 > 0 & t_dbr30 > 0
    let compl_up_r30_ps = (t_ubf30 - t_upr30)*1e12
    let compl_up_f30_ps = (t_ubr30 - t_upf30)*1e12
    let compl_dn_r30_ps = (t_dbf30 - t_dnr30)*1e12
    let compl_dn_f30_ps = (t_dbr30 - t_dnf30)*1e12
    echo "compl_up_r30_ps = $&compl_up_r30_ps"
    echo "compl_up_f30_ps = $&compl_up_f30_ps"
    echo "compl_dn_r30_ps = $&compl_dn_r30_ps"
    echo "compl_dn_f30_ps = $&compl_dn_f30_ps"
    let cmax30 = abs(compl_up_r30_ps)
    if abs(compl_up_f30_ps) > cmax30
      let cmax30 = abs(compl_up_f30_ps)
    end
    if abs(compl_dn_r30_ps) > cmax30
      let cmax30 = abs(compl_dn_r30_ps)
    end
    if abs(compl_dn_f30_ps) > cmax30
      let cmax30 = abs(compl_dn_f30_ps)
    end
    let compl30_ps = cmax30
    echo "compl30_ps = $&compl30_ps"
  end
end
* full swing during the 0 ps overlap
if pk_up30 > 0 & pk_dn30 > 0 & tr_ub30 > -0.5 & tr_db30 > -0.5
  let smin30 = pk_up30
  if pk_dn30 < smin30
    let smin30 = pk_dn30
  end
  if vs - tr_ub30 < smin30
    let smin30 = vs - tr_ub30
  end
  if vs - tr_db30 < smin30
    let smin30 = vs - tr_db30
  end
  let swing_min30_pct = smin30/vs*100
  echo "swing_min30_pct = $&swing_min30_pct"
end
if iavg < 0
  let power_uw = -iavg*vs*1e6
  echo "power_uw = $&power_uw"
end
if iavg30 < 0
  let power30_uw = -iavg30*vs*1e6
  echo "power30_uw = $&power30_uw"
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
