* ------------------------------------------------------------------------------------------------
* opamp bench: stability of the pump's matching loop (row opamp_phase_margin)
* ------------------------------------------------------------------------------------------------
* Review DR-6.
* The loop: cp_opamp -> opa_out -> pgate (replica and unit trim gates) -> rep -> cp_opamp.
* A Tian probe sits in the opa_out-pgate joint: vprb (0 V, opa_out to pgate) and iprb (into opa_out).
* The loop stays closed at DC; one AC run with the voltage injection and one with the current
* injection give the loop gain T (Tian's formula), with every load and the DC point in place.
* Switch state during the AC runs: up = dn = 0 (both steered to their dumps). That is the idle state,
* in which a locked pump spends all but the ~150 ps reset pulse of each reference cycle, so it is
* the operating point and load that the op-amp sees while it holds the match.
* vctrl is held by an ideal source at 0.5 V ... VDD-0.5 V in 0.1 V steps (and VDD-0.5 V itself),
* at codes 1, 4 and 0 (8 units: the largest pgate load).
* Prints pm_deg = the worst phase margin and ugf_mhz = the lowest crossover over all points, once,
* only if every point's crossover was found; each point's values go to the log as "point ...".

vdd vdd 0 {vdd}
vctl vctrl 0 0.9
vhi hi 0 {vdd}
vlo lo 0 0
* code pins (altered below)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
* cp: up=0 upb=1 dn=0 dnb=1, en=1
XP lo hi lo hi c0 c1 c2 hi ib vctrl opo pg vdd 0 cp
ib ib 0 10u
* Tian probe: voltage source from opa_out (driver) to pgate (load), current injected into opa_out
vprb opo pg dc 0 ac 0
iprb 0 opo dc 0 ac 0

.control
set num_threads=1
op
let vdv = v(vdd)
let vt = v(vdd) - 0.5
set vdv = "$&vdv"
set vtop = "$&vt"
set pmw = 1000
set ugw = 1e12
set nbad = 0
* codes 1, 4 and 0 as (icp2 icp1 icp0) levels
foreach code 1 4 0
  if $code = 1
    alter vc0 dc = $vdv
    alter vc1 dc = 0
    alter vc2 dc = 0
  end
  if $code = 4
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = $vdv
  end
  if $code = 0
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
  end
  set vx = 0.5
  set more = 1
  while $more > 0
    alter vctl dc = $vx
    alter vprb acmag = 1
    alter iprb acmag = 0
    ac dec 20 1k 1G
    set pv = "$curplot"
    alter vprb acmag = 0
    alter iprb acmag = 1
    ac dec 20 1k 1G
    set pi = "$curplot"
    let v1 = {$pv}.v(opo)
    let i1 = {$pv}.i(vprb)
    let v2 = v(opo)
    let i2 = i(vprb)
    let tl = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
    let tdb = db(tl)
    let tph = cph(tl) * 180 / pi
    let ugfv = -1
    let phv = 0
    meas ac ugfv when tdb=0 fall=1
    meas ac phv find tph at=ugfv
    if ugfv > 0
      let pmv = 180 + phv
      * cph unwraps: bring the margin into (-180, 180]
      if pmv > 180
        let pmv = pmv - 360
      end
      let ugm = ugfv / 1e6
      let t0 = tdb[0]
      echo "point code $code vctrl $vx V: pm $&pmv deg, ugf $&ugm MHz, T(1 kHz) $&t0 dB"
      if pmv < $pmw
        set pmw = "$&pmv"
      end
      if ugfv < $ugw
        set ugw = "$&ugfv"
      end
    else
      echo "point code $code vctrl $vx V: no crossover found"
      let nb = $nbad + 1
      set nbad = "$&nb"
    end
    destroy $pv
    destroy $pi
    let nx = $vx + 0.1
    if $vx > $vtop - 1e-6
      set more = 0
    else
      if nx > $vtop
        set vx = $vtop
      else
        set vx = "$&nx"
      end
    end
  end
end
if $nbad = 0
  let ugwm = $ugw / 1e6
  echo "pm_deg = $pmw"
  echo "ugf_mhz = $&ugwm"
end
.endc
.end
