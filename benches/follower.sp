* ------------------------------------------------------------------------------------------------
* follower bench: stability and offset of the pump's dump-node follower cp_buf (row follower_phase_margin)
* ------------------------------------------------------------------------------------------------
* One cp at the idle state (up = dn = 0: every enabled unit steered into dmp, en = 1), its own
* matching loop closed (opa_out joined to pgate), an ideal 10 uA sink on ib_cp for the bias block,
* vctrl held by the source vctl at 0.5 V ... VDD-0.5 V in 0.1 V steps (and VDD-0.5 V), codes 1, 4, 0.
* The follower's loop is a plain wire (its output dmp is its inverting input) inside cp, whose ports
* give no joint to break it; so the loop gain is taken from the closed-loop response of the real
* circuit with its real load (C_dmp, the idle units' drains through the dump switches, the follower's
* own input): with unity feedback H = v(dmp)/v(vctrl) = T/(1+T), so T = H/(1-H), exactly, as long as
* nothing but the follower carries vctrl to dmp (the off output switches' few fF against C_dmp's 4 pF;
* the op-amp's path through pgate is cut for AC below).
* Prints pm_deg = the worst phase margin over all points (only if every point's crossover was found),
* ugf_mhz = the lowest crossover, and offset_mv = the largest |dmp - vctrl| over the window at code 4
* (DC operating point of each AC run: the follower's own offset and its DC load, the idle up - down).

vdd vdd 0 {vdd}
vctl vctrl 0 dc 0.9 ac 1
vhi hi 0 {vdd}
vlo lo 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
* cp: up=0 upb=1 dn=0 dnb=1, en=1
XP lo hi lo hi c0 c1 c2 hi ib vctrl opo pg vdd 0 cp
ib ib 0 10u
* opa_out joins pgate through 1 H, and pgate is held by 1 F for AC: the matching loop sets the DC point,
* but the op-amp's response to vctrl does not reach the idle units' trims (and so dmp) in the AC runs.
* Joined directly, that path (vctrl -> op-amp -> pgate -> the units' up currents into dmp) carries
* about half as much as the follower's own gm and breaks the identity T = H/(1-H).
lj opo pg 1
cj pg 0 1

.control
set num_threads=1
op
let vdv = v(vdd)
let vt = v(vdd) - 0.5
set vdv = "$&vdv"
set vtop = "$&vt"
set pmw = 1000
set ugw = 1e12
set offw = 0
set nbad = 0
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
    op
    let offv = (v(xp.dmp) - v(vctrl)) * 1000
    let offa = abs(offv)
    set offs = "$&offv"
    if $code = 4
      if offa > $offw
        set offw = "$&offa"
      end
    end
    ac dec 20 10k 2G
    let h = v(xp.dmp) / v(vctrl)
    let tl = h / (1 - h)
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
      if pmv > 180
        let pmv = pmv - 360
      end
      let ugm = ugfv / 1e6
      echo "point code $code vctrl $vx V: pm $&pmv deg, ugf $&ugm MHz, dmp - vctrl $offs mV"
      if pmv < $pmw
        set pmw = "$&pmv"
      end
      if ugfv < $ugw
        set ugw = "$&ugfv"
      end
    else
      echo "point code $code vctrl $vx V: no crossover found, dmp - vctrl $offs mV"
      let nb = $nbad + 1
      set nbad = "$&nb"
    end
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
  echo "offset_mv = $offw"
end
.endc
.end
