# ------------------------------------------------------------------------------------------------
# loopbench: HEIPL loop phase margin from block simulations
# ------------------------------------------------------------------------------------------------
"""Loop bench: the PLL's open-loop gain and phase margin at one corner, from its own block runs.

Four plain ngspice decks, written into the run folder and run there (after the first, the other
three two at a time):

  kvco.sp  the vco leaf (v2i, ring, buf) into 200 fF, one copy a control voltage (vdd/2 - 0.2
           ... vdd/2 + 0.2 in 0.1 V steps, clipped to 0.3 ... vdd - 0.3), one transient; each
           copy enabled from the operating point with its ring's node held low there (.ic), as in
           benches/vco.sp; the frequency of each copy from the rising vdd/2 crossings of clk_out
           between 10 and 34 ns. V_lock is where a quadratic through the four points around
           300 MHz crosses it (the coarse point).
  kvco_fine.sp  the same at the coarse V_lock -30, -10, +10, +30 mV: V_lock and Kvco (its slope)
           from a quadratic through these four; each copy near lock must have settled (its
           frequency over 10-22 ns and 22-34 ns within 0.5 %).
  ac.sp    an AC run at vctrl held at the coarse V_lock (a 1 GH inductor from a source: open
           above a few Hz), with `lpf` (en high), the idle biased `cp` (en high, code 4,
           up = dn = 0, opa_out joined to pgate, an ideal 10 uA sink on ib_cp) and `vco` (en high,
           an ideal 10 uA sink on ib_v2i, clk_out into 200 fF) connected, and 1 A of AC current
           injected into vctrl:
           Z(s) = v(vctrl), the filter with every input and drain on the node (review RR-3);
           H_v2i(s) = v(xo.vbn)/v(vctrl) or v(xo.vbp)/v(vctrl), whichever has the lower -3 dB point,
           normalised to its 1 kHz value: the measured transfer, not a fitted pole.
  icp.sp   two pumps at code 4, output held at the coarse V_lock through an ammeter, up only
           and down only (static switch levels), a 3 us transient from the operating point; Icp = the mean of
           the two currents over the last 200 ns, which must differ from the 200 ns before it by
           under 0.5 % (the op-amp has settled).

T(s) = (Icp / 2 pi) Z(s) H_v2i(s) (2 pi Kvco / s) / N exp(-s T_ref / 2), N = 6, T_ref = 20 ns;
fc where |T| = 1, PM = 180 + angle T(fc) (phase_margin below). Prints pm_deg, fc_mhz, kvco_mhz_v,
vlock_v, icp_ua, iup_ua, idn_ua, v2i_pole_mhz. Any failed run or measure: no figure, exit 1.

In signoff it is a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
Standalone: python3 -m heipl.loopbench --corner tt_1v80_27 [--workdir DIR].
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from heipl import kit, spiceraw

ROOT = kit.ROOT
F_LOCK = 300e6          # output frequency at lock
N_DIV = 6               # divide ratio of the main case
T_REF = 20e-9           # 50 MHz reference
CELLS = ["vco", "cp", "lpf"]
CODE = 4                # the main pump code (40 uA)
CODES = [1, 2, 3, 4, 5, 6, 7, 0]
# each divide ratio's recommended pump code (architecture, "Loop design point and budgets")
RECOMMENDED = {4: 3, 5: 3, 6: 4, 7: 4, 8: 3}
T_MEAS = (30e-9, 70e-9)  # window of the frequency count in the datasheet's tuning sweep
T_KVCO = (10e-9, 34e-9)  # window of the frequency count in kvco.sp: each copy enabled from the
                         # start, its ring held low at the operating point, settled from the
                         # third rising edge (as in benches/vco.sp)


class LoopError(RuntimeError):
    """A simulation or measure of the loop bench failed: no figure may be printed."""


# ---- the loop computation (product code; tests/test_loop.py) ----

def loop_gain(f: np.ndarray, z: np.ndarray, h: np.ndarray, icp: float, kvco: float,
              n: int = N_DIV, t_ref: float = T_REF) -> np.ndarray:
    """T(j 2 pi f) = (Icp / 2 pi) Z H (2 pi Kvco / s) / N exp(-s T_ref / 2).

    f in Hz, z in ohm (complex), h dimensionless (complex, 1 at low frequency), icp in A,
    kvco in Hz/V. Raises LoopError on any non-finite or non-positive input.
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    h = np.asarray(h, dtype=complex)
    if not (f.shape == z.shape == h.shape) or f.ndim != 1 or f.size < 2:
        raise LoopError("loop gain: f, Z and H must be 1-D arrays of one length (>= 2)")
    for name, arr in (("f", f), ("Z", z), ("H", h)):
        if not np.all(np.isfinite(arr)):
            raise LoopError(f"loop gain: {name} holds NaN or infinite values")
    for name, val in (("Icp", icp), ("Kvco", kvco), ("N", n), ("T_ref", t_ref)):
        if not np.isfinite(val) or val < 0 or (val == 0 and name != "T_ref"):
            raise LoopError(f"loop gain: {name} = {val} is not a positive number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError("loop gain: frequencies must be positive and increasing")
    s = 2j * np.pi * f
    return (icp / (2 * np.pi)) * z * h * (2 * np.pi * kvco / s) / n * np.exp(-s * t_ref / 2)


def phase_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """(fc in Hz, PM in degrees) of an open-loop gain T sampled at increasing f.

    fc: where |T| falls through 1 (log-log interpolation between the two samples around it).
    PM = 180 + angle T(fc), the phase unwrapped from the lowest frequency up to fc, taken at the
    lowest frequency in (-360, 0] (an open loop with a lag). Raises LoopError if the data hold
    NaN, |T| does not start above 1, never falls through 1, or crosses 1 more than once.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise LoopError("phase margin: f and T must be 1-D arrays of one length (>= 2)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise LoopError("phase margin: the data hold NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError("phase margin: frequencies must be positive and increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise LoopError("phase margin: |T| is zero at some frequency")
    above = mag > 1
    if not above[0]:
        raise LoopError(f"phase margin: |T| = {mag[0]:.3g} at the lowest frequency "
                        f"({f[0]:.3g} Hz), not above 1")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size == 0:
        raise LoopError(f"phase margin: |T| never falls to 1 (|T| = {mag[-1]:.3g} at {f[-1]:.3g} Hz)")
    if changes.size > 1:
        raise LoopError(f"phase margin: |T| crosses 1 {changes.size} times; no single crossover")
    i = int(changes[0])
    lf = np.log(f[i:i + 2])
    lm = np.log(mag[i:i + 2])
    x = (0.0 - lm[0]) / (lm[1] - lm[0])        # fraction of the way from sample i to i + 1
    fc = float(np.exp(lf[0] + x * (lf[1] - lf[0])))
    ph = np.unwrap(np.angle(t[:i + 2]))
    if ph[0] > 0:
        ph -= 2 * np.pi
    ph_c = ph[i] + x * (ph[i + 1] - ph[i])
    pm = 180.0 + float(np.degrees(ph_c))
    return fc, pm


def lock_point(v: np.ndarray, f: np.ndarray, f_lock: float = F_LOCK) -> tuple[float, float]:
    """(V_lock, Kvco in Hz/V) from frequencies f at control voltages v (increasing).

    A quadratic through the (up to) four points around f_lock; V_lock is its root inside the
    bracketing interval, Kvco its slope there. Raises LoopError if f_lock is not bracketed,
    the curve is not rising there, or the data hold NaN.
    """
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.shape != f.shape or v.size < 3 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise LoopError("lock point: need >= 3 finite (vctrl, f) points")
    hit = np.flatnonzero((f[:-1] < f_lock) & (f[1:] >= f_lock))
    if hit.size != 1:
        raise LoopError(f"lock point: {f_lock/1e6:g} MHz is not crossed once by the curve "
                        f"({', '.join(f'{x/1e6:.1f}' for x in f)} MHz)")
    k = int(hit[0])
    lo, hi = max(0, k - 1), min(v.size, k + 3)
    if hi - lo < 3:
        lo, hi = max(0, hi - 3), min(v.size, lo + 3)
    c = np.polyfit(v[lo:hi], f[lo:hi] - f_lock, 2)
    roots = np.roots(c)
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= v[k] - 1e-9) & (roots <= v[k + 1] + 1e-9)]
    if roots.size != 1:
        raise LoopError("lock point: the fitted curve has no single crossing in its interval")
    vl = float(roots[0])
    slope = float(np.polyval(np.polyder(c), vl))
    if not slope > 0:
        raise LoopError(f"lock point: Kvco = {slope/1e6:.3g} MHz/V is not positive")
    return vl, slope


def pole_3db(f: np.ndarray, h: np.ndarray) -> float:
    """First frequency where |h| falls 3 dB below |h(f[0])| (log interpolation); LoopError if none."""
    mag = np.abs(np.asarray(h, dtype=complex))
    if not np.all(np.isfinite(mag)) or mag[0] == 0:
        raise LoopError("v2i pole: the transfer holds NaN or is zero")
    ref = mag[0] / np.sqrt(2)
    below = np.flatnonzero(mag < ref)
    if below.size == 0:
        raise LoopError("v2i pole: the transfer never falls 3 dB within the AC run")
    j = int(below[0])
    lm = np.log(mag[j - 1:j + 1])
    x = (np.log(ref) - lm[0]) / (lm[1] - lm[0])
    return float(np.exp(np.log(f[j - 1]) + x * (np.log(f[j]) - np.log(f[j - 1]))))


# ---- decks ----

def _head(title: str, header: Path, netlist: Path) -> str:
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def control_voltages(vdd: float) -> list[float]:
    """vdd/2 - 0.2 ... vdd/2 + 0.2 in 0.1 V steps, within 0.3 ... vdd - 0.3: the lock point lies
    within 0.1 V of vdd/2 at every corner (0.87 V tt, 0.90 V ss, 0.94 V ff in the CI run of
    a68cc91), and a curve that does not cross 300 MHz there stops the bench (lock_point)."""
    vs = [round(vdd / 2 + 0.1 * k, 4) for k in range(-2, 3)]
    return [v for v in vs if 0.3 - 1e-9 <= v <= vdd - 0.3 + 1e-9]


def deck_kvco(header: Path, netlist: Path, vdd: float, vs: list[float]) -> str:
    """vco copies at the control voltages vs, each enabled from the start (its V2I at its settled
    bias) and its ring held low at the operating point (.ic), read over T_KVCO."""
    lines = [_head("HEIPL loop bench: Kvco and V_lock (vco copies)", header, netlist),
             f"vsup vdd 0 {vdd}",
             f"ven en 0 {vdd}"]
    for k, v in enumerate(vs):
        lines += [f"vc{k} c{k} 0 {v}",
                  f"xo{k} c{k} ib{k} en k{k} vdd 0 vco",
                  f"ib{k} ib{k} 0 10u",
                  f"cl{k} k{k} 0 200f",
                  f".ic v(xo{k}.ring)=0"]
    vecs = " ".join(f"v(k{k})" for k in range(len(vs)))
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"save {vecs}", f"tran 10p {T_KVCO[1] + 1e-9:.4e} 0 20p",
              f"write kvco.raw {vecs}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def code_pins(code: int) -> str:
    """icp0 icp1 icp2 as the deck's nodes hi / lo for a pump code 0...7."""
    if code not in range(8):
        raise LoopError(f"pump code {code} is not 0...7")
    return " ".join("hi" if (code >> b) & 1 else "lo" for b in range(3))


def deck_ac(header: Path, netlist: Path, vdd: float, vlock: float, code: int = CODE,
            out: str = "ac.txt") -> str:
    pins = code_pins(code)
    return _head(f"HEIPL loop bench: Z(s) at vctrl and the V2I transfer, code {code}", header,
                 netlist) + f"""\
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* vctrl held at V_lock through 1 GH: a short at DC, open (> 6 Gohm) above 1 kHz
vb vb 0 {vlock:.6f}
lb vb vctrl 1e9
iinj 0 vctrl dc 0 ac 1
xlpf vctrl hi {pins} vdd 0 lpf
* idle pump: up=0 upb=1 dn=0 dnb=1, the filter's code, en=1, opa_out = pgate
xcp lo hi lo hi {pins} hi ibc vctrl pg pg vdd 0 cp
ibc ibc 0 10u
xo vctrl ibv hi ck vdd 0 vco
ibv ibv 0 10u
cl ck 0 200f
.control
set num_threads=1
ac dec 40 1e3 1e9
set wr_vecnames
set wr_singlescale
wrdata {out} v(vctrl) v(xo.vbn) v(xo.vbp)
quit
.endc
.end
"""


def deck_icp(header: Path, netlist: Path, vdd: float, vlock: float, code: int = CODE,
             out: str = "icp.raw") -> str:
    pins = code_pins(code)
    return _head(f"HEIPL loop bench: Icp at V_lock, code {code}, up only and down only", header,
                 netlist) + f"""\
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vo vo 0 {vlock:.6f}
* up only: up=1 upb=0 dn=0 dnb=1; the code; en=1; opa_out joined to pgate
xu hi lo lo hi {pins} hi ibu vou opu opu vdd 0 cp
vmu vo vou 0
iu ibu 0 10u
* down only: up=0 upb=1 dn=1 dnb=0
xd lo hi hi lo {pins} hi ibd vod opd opd vdd 0 cp
vmd vo vod 0
id ibd 0 10u
.control
set num_threads=1
set filetype=binary
save i(vmu) i(vmd)
tran 5n 3u 0 10n
write {out} i(vmu) i(vmd)
quit
.endc
.end
"""


# ---- runs and measures ----

def run_ngspice(workdir: Path, name: str) -> None:
    r = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=workdir,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = (workdir / f"{name}.log").read_text(errors="replace") if (workdir / f"{name}.log").exists() else ""
    if r.returncode != 0:
        raise LoopError(f"{name}.sp: ngspice exit {r.returncode}; see {workdir}/{name}.log")
    for bad in ("Error", "error:", "singular matrix", "Timestep too small", "doAnalyses"):
        if bad in log:
            line = next(l for l in log.splitlines() if bad in l)
            raise LoopError(f"{name}.sp: ngspice reported '{line.strip()}'; see {name}.log")


def rising_edges(t: np.ndarray, y: np.ndarray, th: float) -> np.ndarray:
    i = np.flatnonzero((y[:-1] < th) & (y[1:] >= th))
    return t[i] + (th - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def measure_kvco(raw: Path, vs: list[float], vdd: float, near: float = 0.15
                 ) -> tuple[np.ndarray, float, float]:
    """Frequencies of the copies, V_lock and Kvco. Each copy within `near` volts of V_lock must
    have settled: its frequency over the two halves of the window agrees within 0.5 %."""
    d = spiceraw.read(raw)
    t = d["time"]
    mid = (T_KVCO[0] + T_KVCO[1]) / 2
    freqs, halves = [], []
    for k, v in enumerate(vs):
        e = rising_edges(t, d[f"v(k{k})"], vdd / 2)
        e = e[(e >= T_KVCO[0]) & (e <= T_KVCO[1])]
        if e.size < 3:
            raise LoopError(f"kvco: copy at {v} V has {e.size} edges in the window")
        freqs.append((e.size - 1) / (e[-1] - e[0]))
        a, b = e[e <= mid], e[e > mid]
        halves.append(((a.size - 1) / (a[-1] - a[0]) if a.size > 1 else np.nan,
                       (b.size - 1) / (b[-1] - b[0]) if b.size > 1 else np.nan))
    freqs = np.array(freqs)
    vl, kv = lock_point(np.array(vs), freqs)
    for v, (fa, fb) in zip(vs, halves):
        if abs(v - vl) <= near and not abs(fb - fa) <= 0.005 * fb:
            raise LoopError(f"kvco: copy at {v} V not settled ({fa/1e6:.2f} then {fb/1e6:.2f} MHz)")
    return freqs, vl, kv


def read_ac(path: Path) -> dict[str, np.ndarray]:
    rows = path.read_text().splitlines()
    names = rows[0].split()
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise LoopError(f"{path.name}: unexpected layout")
    out = {"frequency": data[:, 0]}
    for j in range(1, len(names), 2):
        out[names[j].lower()] = data[:, j] + 1j * data[:, j + 1]
    return out


def measure_icp(raw: Path) -> tuple[float, float]:
    d = spiceraw.read(raw)
    t = d["time"]
    t1 = t[-1]

    def mean(y, a, b):
        sel = (t >= a) & (t <= b)
        if sel.sum() < 5:
            raise LoopError("icp.sp: too few points in the averaging window")
        return np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0])

    iup = -d["i(vmu)"]          # the pump sources into vo: current out of vmu's minus node
    idn = d["i(vmd)"]
    out = []
    for name, y in (("up", iup), ("down", idn)):
        last = mean(y, t1 - 200e-9, t1)
        prev = mean(y, t1 - 400e-9, t1 - 200e-9)
        if not last > 0:
            raise LoopError(f"icp.sp: {name} current {last*1e6:.3g} uA is not positive")
        if abs(last - prev) > 0.005 * last:
            raise LoopError(f"icp.sp: {name} current not settled ({prev*1e6:.3f} -> {last*1e6:.3f} uA)")
        out.append(last)
    return out[0], out[1]



def v2i_transfer(ac: dict[str, np.ndarray]) -> tuple[np.ndarray, float]:
    """H_v2i normalised to its first point, from whichever gate bias falls 3 dB first; its pole."""
    f, z = ac["frequency"], ac["v(vctrl)"]
    hn = ac["v(xo.vbn)"] / z
    hp = ac["v(xo.vbp)"] / z
    pn, pp = pole_3db(f, hn), pole_3db(f, hp)
    return (hn / hn[0] if pn <= pp else hp / hp[0]), min(pn, pp)


def margin(ac: dict[str, np.ndarray], icp: float, kvco: float, n: int) -> tuple[float, float]:
    """(fc in Hz, PM in degrees) at divide ratio n (reference 300 MHz / n) from one code's AC run."""
    h, _ = v2i_transfer(ac)
    t = loop_gain(ac["frequency"], ac["v(vctrl)"], h, icp, kvco, n=n, t_ref=n / F_LOCK)
    return phase_margin(ac["frequency"], t)


def read_runs(folder: Path, vdd: float) -> tuple[float, float, dict, dict]:
    """(V_lock, Kvco, {code: AC data}, {code: Icp}) from the files a run of this bench left in
    `folder` (the datasheet and make modes read a signoff run's loop folder with it)."""
    vs = [float(x) for x in re.findall(r"^vc\d+ c\d+ 0 (\S+)$",
                                       (folder / "kvco_fine.sp").read_text(), re.M)]
    _, vlock, kvco = measure_kvco(folder / "kvco_fine.raw", vs, vdd)
    acs = {k: read_ac(folder / f"ac_c{k}.txt") for k in CODES}
    icps = {k: sum(measure_icp(folder / f"icp_c{k}.raw")) / 2 for k in CODES}
    return vlock, kvco, acs, icps


def run(header: Path, netlist: Path, workdir: Path, vdd: float) -> dict[str, float]:
    # coarse: 0.1 V steps around vdd/2 find V_lock to a few mV
    vs = control_voltages(vdd)
    (workdir / "kvco.sp").write_text(deck_kvco(header, netlist, vdd, vs))
    run_ngspice(workdir, "kvco")
    freqs, vl0, _ = measure_kvco(workdir / "kvco.raw", vs, vdd)
    print("loop bench: vctrl/V  f/MHz: " + ", ".join(f"{v:.2f} {x/1e6:.1f}" for v, x in zip(vs, freqs)))
    # fine (V_lock -30, -10, +10, +30 mV: Kvco where the loop locks, not a secant over 0.1 V), then
    # at every code the filter's impedance (R1 follows the code) and the pump current, two runs at once
    vf = [round(vl0 + dv, 4) for dv in (-0.03, -0.01, 0.01, 0.03)]
    (workdir / "kvco_fine.sp").write_text(deck_kvco(header, netlist, vdd, vf).replace(
        "kvco.raw", "kvco_fine.raw"))
    names = ["kvco_fine"]
    for code in CODES:
        (workdir / f"ac_c{code}.sp").write_text(
            deck_ac(header, netlist, vdd, vl0, code, out=f"ac_c{code}.txt"))
        (workdir / f"icp_c{code}.sp").write_text(
            deck_icp(header, netlist, vdd, vl0, code, out=f"icp_c{code}.raw"))
        names += [f"icp_c{code}", f"ac_c{code}"]
    with ThreadPoolExecutor(max_workers=2) as ex:
        for j in [ex.submit(run_ngspice, workdir, n) for n in names]:
            j.result()
    ffine, vlock, kvco = measure_kvco(workdir / "kvco_fine.raw", vf, vdd)
    print("loop bench: fine vctrl/V  f/MHz: "
          + ", ".join(f"{v:.3f} {x/1e6:.2f}" for v, x in zip(vf, ffine)))
    if abs(vlock - vl0) > 0.01:
        raise LoopError(f"kvco: fine V_lock {vlock:.4f} V is far from the coarse {vl0:.4f} V")
    acs, icps = {}, {}
    for code in CODES:
        acs[code] = read_ac(workdir / f"ac_c{code}.txt")
        icps[code] = measure_icp(workdir / f"icp_c{code}.raw")
    figs: dict[str, float] = {}
    cases = [(code, N_DIV) for code in CODES] + [(c, n) for n, c in RECOMMENDED.items() if n != N_DIV]
    for code, n in cases:
        fc, pm = margin(acs[code], sum(icps[code]) / 2, kvco, n)
        tag = f"c{code}" if n == N_DIV else f"n{n}_c{code}"
        figs[f"pm_{tag}_deg"], figs[f"fc_{tag}_mhz"] = pm, fc / 1e6
        print(f"loop bench: N = {n}, code {code}: Icp {sum(icps[code]) / 2 * 1e6:.2f} uA, "
              f"fc {fc / 1e6:.3f} MHz, PM {pm:.2f} deg")
    worst = min(cases, key=lambda k: figs[f"pm_c{k[0]}_deg" if k[1] == N_DIV else f"pm_n{k[1]}_c{k[0]}_deg"])
    tag = f"c{worst[0]}" if worst[1] == N_DIV else f"n{worst[1]}_c{worst[0]}"
    print(f"loop bench: the lowest margin over the modes is N = {worst[1]}, code {worst[0]}")
    iup, idn = icps[CODE]
    _, pole = v2i_transfer(acs[CODE])
    figs.update({"pm_deg": figs[f"pm_c{CODE}_deg"], "fc_mhz": figs[f"fc_c{CODE}_mhz"],
                 "pm_modes_deg": figs[f"pm_{tag}_deg"], "kvco_mhz_v": kvco / 1e6, "vlock_v": vlock,
                 "icp_ua": (iup + idn) / 2 * 1e6, "iup_ua": iup * 1e6, "idn_ua": idn * 1e6,
                 "v2i_pole_mhz": pole / 1e6})
    return figs


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="standalone run at a corner of the limits")
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args()
    try:
        header, netlist, workdir, vdd = kit.bench_inputs(
            CELLS, args.corner,
            Path(args.workdir or ROOT / "build" / "sim-loop" / f"standalone_{args.corner}"))
    except kit.BenchSetupError as e:
        print(f"loop bench: {e}", file=sys.stderr)
        return 2
    try:
        figs = run(header, netlist, workdir, vdd)
    except (LoopError, ValueError, OSError) as e:
        print(f"loop bench: {e}", file=sys.stderr)
        return 1
    for name in ("pm_deg", "fc_mhz", "pm_modes_deg", "kvco_mhz_v", "vlock_v", "icp_ua", "iup_ua",
                 "idn_ua", "v2i_pole_mhz"):
        print(f"{name} = {figs[name]:.4g}")
    for name in sorted(k for k in figs if k.startswith(("pm_c", "fc_c", "pm_n", "fc_n"))):
        print(f"{name} = {figs[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
