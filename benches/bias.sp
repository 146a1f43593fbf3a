* ------------------------------------------------------------------------------------------------
* bias bench: mirror error of both outputs over the drain range
* ------------------------------------------------------------------------------------------------
* mirror_pct = max |I_out - I_in| / I_in * 100 over ib_cp and ib_v2i, drains 0.5 to 1.2 V (row
* bias_match; in the macro each output sinks from a diode pfet, here a source holds its drain);
* vgs_v = the diode's voltage at 10 uA.

* ---- supply, en high, the bench's 10 uA through its ammeter ----
vdd vdd 0 {vdd}
ven en 0 {vdd}
vmin vdd ibin 0
iin ibin ibias 10u

* ---- the bias; each drain held by vd through its own 0 V ammeter ----
xdut ibias en dcp dv2i vdd 0 bias
vd d 0 0.85
vmcp d dcp 0
vmv2i d dv2i 0

.dc vd 0.5 1.2 0.05

.control
set num_threads=1
run
* I_in from its ammeter; each output's current flows from d through its ammeter into the drain
let iin = i(vmin)
let icp = i(vmcp)
let iv2i = i(vmv2i)
let n = length(v(d))
let errcp = abs(icp - iin) / iin * 100
let errv2i = abs(iv2i - iin) / iin * 100
let mcp = vecmax(errcp)
let mv2i = vecmax(errv2i)
let mirr = mcp
if mv2i gt mcp
  let mirr = mv2i
end
let vgs = v(ibias)[0]
* the sweep must span 0.5 to 1.2 V in 15 points, both outputs must sink (positive), the input must
* carry 10 uA and the diode sit inside the rails (a failed operating point leaves it elsewhere)
let okd = (n = 15) and (abs(v(d)[0] - 0.5) lt 1e-6) and (abs(v(d)[n - 1] - 1.2) lt 1e-6)
let oki = (vecmin(icp) gt 0) and (vecmin(iv2i) gt 0)
let okg = (abs(iin[0] - 10u) lt 1n) and (vgs gt 0.3) and (vgs lt v(vdd)[0] - 0.2)
print v(d) icp iv2i errcp errv2i
if okd and oki and okg
  echo "mirror_pct = $&mirr"
  echo "vgs_v = $&vgs"
else
  echo "bias bench: a measure failed (sweep $&okd, currents $&oki, diode $&okg)"
end
.endc
.end
