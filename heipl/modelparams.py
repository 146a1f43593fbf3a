# ------------------------------------------------------------------------------------------------
# modelparams: the loop model's parameters from block simulations at one corner
# ------------------------------------------------------------------------------------------------
"""The real-number model's parameters (model/pll_model.sv), each from a block simulation at the
corner of the bench that asks for them. Benches share no results: the lock bench and the spur bench
each call simulate() in their own run folder.

  f0, kvco, v0   the loop bench's Kvco decks (coarse, then fine around the lock point): v0 is the
                 control voltage of 300 MHz, f0 = 300 MHz, kvco the slope there
  tau_v2i        the V2I's pole from the loop bench's AC deck: tau = 1 / (2 pi f_-3dB)
  r1, c1, c2     the same AC run's Z(s) at vctrl (lpf, with the idle pump's and the V2I's inputs on
                 the node, review RR-3), taken apart as Y = s C2 + s C1 / (1 + s R1 C1):
                 a least-squares fit of log Z from 1 kHz to 50 MHz (the spur's offset), which must
                 match the run's Z within 5 % everywhere in that span (res_high_po's own
                 capacitance makes the three-element fit miss by up to 3 % at 50 MHz at tt)
  iup, idn       the loop bench's Icp deck at v0: up only and down only, code 4
  t_rst, q_ovl   pfdq.sp: the PFD driving the pump with ref and fb together (zero phase error),
                 vctrl held at v0: the up and down pulses' width (vdd/2 crossings) and the net
                 charge per reference cycle (mean current over cycles 3-5 times 20 ns; not meas
                 integ, which reads short on these currents), the charge of the reset pulse
  i_leak         leak.sp: the idle pump (en high, up = dn = 0, code 4), the lpf (en high) and the
                 vco's input on vctrl held at v0: the current that leaves vctrl, at the corner's
                 temperature or at the temperature asked for (the spur bench: 125 C); the vco's en
                 is low, so that no ring runs through the 3 us: its only device on vctrl is the V2I's
                 input gate, which carries no current in the kit's models (igcmod = igbmod = 0)
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from heipl import loopbench, spiceraw
from heipl.loopbench import LoopError

CELLS = ["pfd", "cp", "lpf", "vco"]
F_LOCK = loopbench.F_LOCK
T_REF = 20e-9            # the block runs' reference period (50 MHz)
FIT_TOL = 0.05           # the R1-C1-C2 fit against the AC run's Z(s), 1 kHz ... 50 MHz


def deck_pfdq(header: Path, netlist: Path, vdd: float, vlock: float) -> str:
    """PFD + pump, ref and fb rising together every 20 ns, vctrl held at vlock."""
    return loopbench._head("HEIPL model parameters: reset pulse and net charge at zero phase error",
                           header, netlist) + f"""\
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* the PFD's en rises at 2 ns: the pump starts idle, its matching loop settled at the operating point
ven en 0 pwl(0 0 2n 0 2.05n {vdd})
vref ref 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)
vfb fb 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)
xf ref fb en up upb dn dnb vdd 0 pfd
* code 4 (icp2 icp1 icp0 = 1 0 0), pump en high, opa_out joined to pgate
xc up upb dn dnb lo lo hi hi ibc vc pg pg vdd 0 cp
* the top-level wire estimate of circuits/heipl.spice on each line
cwu up 0 10f
cwub upb 0 10f
cwd dn 0 10f
cwdb dnb 0 10f
ibc ibc 0 10u
vh vc 0 {vlock:.6f}
.tran 5p 106n 0 10p
.control
set num_threads=1
run
let q = -1e9
let wu = -1
let wd = -1
meas tran q avg i(vh) from=45n to=105n
meas tran wu trig v(up) val={vdd / 2} rise=4 targ v(up) val={vdd / 2} fall=4
meas tran wd trig v(dn) val={vdd / 2} rise=4 targ v(dn) val={vdd / 2} fall=4
if q > -1e8
  if wu > 0
    if wd > 0
      let qc = q * 20e-9
      echo "q_cycle = $&qc"
      echo "w_up = $&wu"
      echo "w_dn = $&wd"
    end
  end
end
quit
.endc
.end
"""


def deck_leak(header: Path, netlist: Path, vdd: float, vlock: float, temp: float | None) -> str:
    """Idle pump, lpf and vco input on vctrl held at vlock through an ammeter: the node's leakage."""
    t_line = f".temp {temp:g}\n" if temp is not None else ""
    return loopbench._head("HEIPL model parameters: leakage of vctrl, idle", header, netlist) + \
        t_line + f"""\
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* idle pump: up=0 upb=1 dn=0 dnb=1, code 4, en=1, opa_out joined to pgate
xc lo hi lo hi lo lo hi hi ibc vc pg pg vdd 0 cp
ibc ibc 0 10u
xlpf vc hi lo lo hi vdd 0 lpf
* the vco stopped (en low): its input gate alone is on vctrl
xv vc ibv lo ck vdd 0 vco
ibv ibv 0 10u
vh vc 0 {vlock:.6f}
.control
set num_threads=1
set filetype=binary
save i(vh)
tran 5n 3u 0 10n
write leak.raw i(vh)
quit
.endc
.end
"""


def _printed(log: Path, names: list[str]) -> dict[str, float]:
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            out[parts[0].strip()] = float(parts[1])
    missing = [n for n in names if n not in out]
    if missing:
        raise LoopError(f"{log.name}: no {', '.join(missing)} (a measure failed)")
    return out


def filter_rc(f: np.ndarray, z: np.ndarray) -> tuple[float, float, float]:
    """(R1, C1, C2) of Y = 1/Z = s C2 + s C1 / (1 + s R1 C1) from an AC sweep (see the module's
    text); LoopError if the sweep does not span 1 kHz ... 50 MHz or the fit misses by > 5 %."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f[0] > 1.01e3 or f[-1] < 50e6:
        raise LoopError("filter: the AC run must span 1 kHz ... 50 MHz")
    sel = f <= 50e6
    fs, zs = f[sel], z[sel]
    s = 2j * np.pi * fs

    def model(p):
        r1, c1, c2 = np.exp(p)
        return 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))

    def resid(p):
        d = np.log(model(p) / zs)
        return np.concatenate([d.real, d.imag])

    # start: C1 + C2 at 1 kHz, C2 at 30 MHz, R1 at 1 MHz; then Gauss-Newton on log Z
    y = 1 / z
    w = 2 * np.pi * f
    ctot = float(np.imag(y[0]) / w[0])
    j_hi = int(np.argmin(np.abs(f - 30e6)))
    c2 = float(np.imag(y[j_hi]) / w[j_hi])
    j_mid = int(np.argmin(np.abs(f - 1e6)))
    r1 = float(np.real(1 / (y[j_mid] - 1j * w[j_mid] * c2)))
    if not (ctot > c2 > 0 and r1 > 0):
        raise LoopError(f"filter: no R1-C1-C2 start from the AC run (C {ctot:.4g}, C2 {c2:.4g}, R1 {r1:.4g})")
    p = np.log([r1, ctot - c2, c2])
    for _ in range(30):
        r = resid(p)
        jac = np.column_stack([(resid(p + dp) - r) / 1e-6 for dp in np.eye(3) * 1e-6])
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        p = p + step
        if np.max(np.abs(step)) < 1e-9:
            break
    err = float(np.max(np.abs(model(p) / zs - 1)))
    if not np.all(np.isfinite(p)) or err > FIT_TOL:
        raise LoopError(f"filter: R1-C1-C2 misses the AC run's Z(s) by {err*100:.1f} % below 50 MHz")
    r1, c1, c2 = (float(x) for x in np.exp(p))
    return r1, c1, c2


def leakage(raw: Path) -> float:
    """Mean current leaving vctrl over the last 200 ns (A); it must have settled."""
    d = spiceraw.read(raw)
    t, i = d["time"], d["i(vh)"]
    t1 = t[-1]

    def mean(a, b):
        sel = (t >= a) & (t <= b)
        if sel.sum() < 5:
            raise LoopError("leak.sp: too few points in the averaging window")
        return float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    # i(vh) is the current that the node's devices push into vctrl and on into the holding
    # source; the current out of vctrl (the model's i_leak) is its negative
    last, prev = mean(t1 - 200e-9, t1), mean(t1 - 400e-9, t1 - 200e-9)
    if abs(last - prev) > max(0.05 * abs(last), 10e-12):
        raise LoopError(f"leak.sp: not settled ({prev*1e9:.4g} -> {last*1e9:.4g} nA)")
    return -last


def simulate(header: Path, netlist: Path, workdir: Path, vdd: float,
             leak_temp: float | None = None, log=print) -> dict[str, float]:
    """Every parameter of the model at this corner (module text); raises LoopError."""
    vs = loopbench.control_voltages(vdd)
    (workdir / "kvco.sp").write_text(loopbench.deck_kvco(header, netlist, vdd, vs))
    loopbench.run_ngspice(workdir, "kvco")
    freqs, vl0, _ = loopbench.measure_kvco(workdir / "kvco.raw", vs, vdd)
    log("model parameters: vctrl/V f/MHz: "
        + ", ".join(f"{v:.2f} {x/1e6:.1f}" for v, x in zip(vs, freqs)))
    vf = [round(vl0 + dv, 4) for dv in (-0.03, -0.01, 0.01, 0.03)]
    (workdir / "kvco_fine.sp").write_text(
        loopbench.deck_kvco(header, netlist, vdd, vf).replace("kvco.raw", "kvco_fine.raw"))
    (workdir / "ac.sp").write_text(loopbench.deck_ac(header, netlist, vdd, vl0))
    (workdir / "icp.sp").write_text(loopbench.deck_icp(header, netlist, vdd, vl0))
    (workdir / "pfdq.sp").write_text(deck_pfdq(header, netlist, vdd, vl0))
    (workdir / "leak.sp").write_text(deck_leak(header, netlist, vdd, vl0, leak_temp))
    with ThreadPoolExecutor(max_workers=2) as ex:
        for j in [ex.submit(loopbench.run_ngspice, workdir, name)
                  for name in ("kvco_fine", "icp", "pfdq", "leak", "ac")]:
            j.result()
    _, v0, kvco = loopbench.measure_kvco(workdir / "kvco_fine.raw", vf, vdd)
    if abs(v0 - vl0) > 0.01:
        raise LoopError(f"kvco: fine V_lock {v0:.4f} V is far from the coarse {vl0:.4f} V")
    ac = loopbench.read_ac(workdir / "ac.txt")
    f, z = ac["frequency"], ac["v(vctrl)"]
    pole = min(loopbench.pole_3db(f, ac["v(xo.vbn)"] / z), loopbench.pole_3db(f, ac["v(xo.vbp)"] / z))
    r1, c1, c2 = filter_rc(f, z)
    iup, idn = loopbench.measure_icp(workdir / "icp.raw")
    pq = _printed(workdir / "pfdq.log", ["q_cycle", "w_up", "w_dn"])
    return {
        "f0": F_LOCK, "kvco": kvco, "v0": v0, "tau_v2i": 1 / (2 * np.pi * pole),
        "iup": iup, "idn": idn,
        "t_rst": (pq["w_up"] + pq["w_dn"]) / 2, "q_ovl": pq["q_cycle"],
        "i_leak": leakage(workdir / "leak.raw"),
        "r1": r1, "c1": c1, "c2": c2, "vdd": vdd,
    }


def describe(p: dict[str, float]) -> str:
    """One line of the parameters in engineering units."""
    return (f"f0 {p['f0']/1e6:.1f} MHz at v0 {p['v0']:.4f} V, kvco {p['kvco']/1e6:.1f} MHz/V, "
            f"tau_v2i {p['tau_v2i']*1e9:.3f} ns; iup {p['iup']*1e6:.3f} uA, idn {p['idn']*1e6:.3f} uA, "
            f"t_rst {p['t_rst']*1e12:.1f} ps, q_ovl {p['q_ovl']*1e15:.4f} fC, "
            f"i_leak {p['i_leak']*1e9:.4g} nA; r1 {p['r1']/1e3:.3f} kohm, c1 {p['c1']*1e12:.3f} pF, "
            f"c2 {p['c2']*1e12:.3f} pF")
