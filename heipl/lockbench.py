"""Lock bench: the whole HEIPL circuit on transistors, from enable to lock, at one corner.

The deck wires circuits/heipl.spice (every analog block as transistors, the divider through d_cosim
and Verilator) to a reference clock, the bench's 10 uA bias, a supply and a 200 fF load on clk_out.
`en` rises mid reference period, 30 ns in; before that the loop filter holds vctrl at 0 and the PFD
and the divider are in reset. After a 2.8 us transient (and half a reference period more, edges())
the lock detector reads the rising threshold crossings (vdd/2) of ref, fb and clk_out, and the bench
prints:

    lock_time_us    enable to lock, by the architecture's definition (heipl.lockdetect)
    acquisition_us  enable to the first cycle with the output frequency within 0.5 %
    spo_ps          mean PFD phase error (fb - ref) over the last 16 reference cycles
    power_mw        vdd times the mean supply current over the last 16 reference cycles
                    (the bench's bias current is drawn from vdd too; d_cosim draws none)

    match_us        enable to the end of the last reference cycle whose mean |rep - vctrl| is
                    10 mV or more (the pump's matching loop holds from then on; review R-1)
    match_lag_us    match_us - acquisition_us (the matching loop must settle within 0.3 us of
                    frequency acquisition, review R-1)
    time_points     the transient's accepted time points (simulation cost, review R-3)

With --model on (the `lock` bench) it also runs the loop's real-number model at the same corner:
first the model's parameters from this run's own block simulations (heipl.modelparams), then,
after the transistor run, the model from the same start, judged by the same lock detector:

    model_lock_time_us  the model's lock time
    model_error_pct     |model - transistors| / transistors, in % (the specification's 20 %)

and it leaves model.csv (t_s, vctrl_v, f_mhz: the model's record, 1 ns apart) for the datasheet.

With --code K the pump runs at code K (the filter's R1 follows it); with --disturb (make relock) the
loop is disturbed while locked (schedule()) and each segment of the record is judged by the lock
definition from the end of its disturbance: lock_time_us for the first lock and relock_us, or
relock1_us and relock2_us for the N and code steps there and back.

Figures that need lock (lock_time_us, spo_ps) are not printed without it, and the bench says so.
While ngspice runs, the bench prints the simulated time every 0.25 us with the wall time, and it
ends with one line that says whether the lock meets the specification's 3 us.
In signoff it runs as a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD.
Standalone (make lock): python3 -m heipl.lockbench --corner CORNER --n N [--fref F].
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from heipl import kit, lockdetect, model, modelparams, spiceraw

ROOT = kit.ROOT
T_EN = 30e-9
T_STOP = 2.8e-6                  # the judged record: the worst lock (2.09 us, ss, CI run of bdc3acd) with
                                 # its 16 cycles ends at 2.41 us; a later lock reads as none (fails)
T_PROGRESS = 0.25e-6             # the run pauses this often to report the simulated time
LOCK_LIMIT_US = 3.0              # the specification's lock time
F_OUT = 300e6
CODE = 4                         # pump code 4 = 40 uA
# disturbances while locked (make relock): the first at T_DIST, after the worst first lock (2.09 us,
# ss, CI run of c18a508) and its margin; en low or the reference stopped for T_OFF; N or the code
# changed at T_DIST and back T_STEP later; each relock judged over T_RELOCK after the disturbance
T_DIST = 2.6e-6
T_OFF = 1.0e-6
T_STEP = 2.5e-6
T_RELOCK = 3.0e-6
DISTURBANCES = ("none", "en", "ref", "n", "code")
CELLS = ["bias", "pfd", "cp", "lpf", "vco"]
# vectors every run writes: the detector's edges, the supply current, and the pump's matching loop
SAVED = ["v(ref)", "v(xdut.fb)", "v(clk_out)", "i(vsup)", "v(xdut.vctrl)", "v(xdut.xcp.rep)"]


def divider_so() -> Path:
    so = ROOT / "build" / "divider" / "divider_cosim.so"
    if not so.exists():
        raise SystemExit(f"lock bench: {so} is missing; build it with `make divider`")
    return so


def schedule(disturb: str, n: int, code: int) -> list[tuple[float, float, int, int]]:
    """The record's segments (start, end of disturbance or None, N, code): the first from enable;
    each later one from the end of its disturbance. The last segment's end is the record's."""
    if disturb == "none":
        return [(T_EN, None, n, code)]
    if disturb in ("en", "ref"):
        return [(T_EN, T_DIST, n, code), (T_DIST + T_OFF, None, n, code)]
    if disturb == "n":
        if n != 6:
            raise ValueError("the N disturbance runs 6 -> 5 -> 6")
        return [(T_EN, T_DIST, 6, code), (T_DIST, T_DIST + T_STEP, 5, code),
                (T_DIST + T_STEP, None, 6, code)]
    if disturb == "code":
        if code != CODE:
            raise ValueError(f"the code disturbance runs {CODE} -> 0 -> {CODE}")
        return [(T_EN, T_DIST, n, CODE), (T_DIST, T_DIST + T_STEP, n, 0),
                (T_DIST + T_STEP, None, n, CODE)]
    raise ValueError(f"unknown disturbance {disturb!r} (one of {', '.join(DISTURBANCES)})")


def t_record(disturb: str, t_stop: float) -> float:
    """The judged record's length: t_stop alone, or the last disturbance's end plus T_RELOCK."""
    last = schedule(disturb, 6, CODE)[-1][0]
    return t_stop if disturb == "none" else last + T_RELOCK


def _pin_source(name: str, node: str, vdd: float, levels: list[tuple[float, int]]) -> str:
    """A pin held at levels [(from time, bit)], switching in 50 ps."""
    if len(levels) == 1 or all(b == levels[0][1] for _, b in levels):
        return f"{name} {node} 0 {vdd if levels[0][1] else 0}"
    pts = [(0.0, levels[0][1])]
    for t, b in levels[1:]:
        if b != pts[-1][1]:
            pts += [(t - 25e-12, pts[-1][1]), (t + 25e-12, b)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {vdd if b else 0}" for t, b in pts) + ")"


def deck(header: str, netlist: str, vdd: float, n: int, f_ref: float, t_stop: float,
         extra_save: str = "", max_step: float = 100e-12, code: int = CODE,
         disturb: str = "none") -> str:
    t_ref = 1.0 / f_ref
    # first reference edge such that enable lands mid-period (review DR-4)
    td = (T_EN + t_ref / 2) % t_ref
    if td < 1e-9:
        td += t_ref
    segs = schedule(disturb, n, code)
    pins = []
    for k, bit in ((3, "n3"), (2, "n2"), (1, "n1"), (0, "n0")):
        pins.append(_pin_source(f"v{bit}", bit, vdd, [(s[0], (s[2] >> k) & 1) for s in segs]))
    for k in (2, 1, 0):
        pins.append(_pin_source(f"vc{k}", f"icp{k}", vdd, [(s[0], (s[3] >> k) & 1) for s in segs]))
    # en: high from T_EN; low for T_OFF at T_DIST with the en disturbance
    en_pts = [(0, 0), (T_EN - 25e-12, 0), (T_EN + 25e-12, vdd)]
    if disturb == "en":
        en_pts += [(T_DIST - 25e-12, vdd), (T_DIST + 25e-12, 0), (T_DIST + T_OFF - 25e-12, 0),
                   (T_DIST + T_OFF + 25e-12, vdd)]
    ven = "ven en 0 pwl(" + " ".join(f"{t:.6e} {v}" if t else f"0 {v}" for t, v in en_pts) + ")"
    ref = (f"vref ref 0 pulse(0 {vdd} {td - 25e-12:.6e} 50p 50p {t_ref/2 - 50e-12:.6e} "
           f"{t_ref:.6e})")
    if disturb == "ref":
        # held low from the first falling edge after T_DIST to the last falling edge before
        # T_DIST + T_OFF: the edges in between are missing and the rest keep their phase
        k0 = int(np.ceil((T_DIST - td - t_ref / 2) / t_ref))
        k1 = int(np.floor((T_DIST + T_OFF - td - t_ref / 2) / t_ref))
        t_off0 = td + t_ref / 2 + k0 * t_ref + 1e-9
        t_off1 = td + t_ref / 2 + k1 * t_ref + 1e-9
        ref = (ref.replace("vref ref ", "vref refp ") + "\n* the reference stopped (low) from "
               f"{t_off0 * 1e6:.4f} to {t_off1 * 1e6:.4f} us, switched while it is low\n"
               f"bref ref 0 v = (time < {t_off0:.6e} || time > {t_off1:.6e}) ? v(refp) : 0")
    vectors = " ".join(SAVED + extra_save.split())
    # the transient pauses every T_PROGRESS (a stop point, deleted once met) and echoes the
    # simulated time; resume carries on from where it stopped, so the record is one transient
    stops = [T_PROGRESS * k for k in range(1, int(round(t_stop / T_PROGRESS)))]
    lines = []
    for k, ts in enumerate(stops):
        lines.append(f"stop when time > {ts:.6e}")
        lines.append(f"tran 10p {t_stop:.6e} 0 {max_step:.3e}" if k == 0 else "resume")
        lines.append(f'echo "lock bench progress: {ts * 1e6:.2f} us of {t_stop * 1e6:.2f} us simulated"')
        lines.append("delete all")
    lines.append("resume" if stops else f"tran 10p {t_stop:.6e} 0 {max_step:.3e}")
    progress = "\n".join(lines)
    what = "" if disturb == "none" else f", disturbance {disturb}"
    return f"""* HEIPL lock bench: N={n}, f_ref={f_ref/1e6:g} MHz, code {code}{what}
.include {header}
.include {netlist}
.include {ROOT}/circuits/divider.spice
.include {ROOT}/circuits/heipl.spice
vsup vdd 0 {vdd}
* the bench's 10 uA bias, sourced from vdd into ibias
ibias vdd ibias 10u
{ref}
{ven}
{chr(10).join(pins)}
xdut vdd 0 ibias ref en n3 n2 n1 n0 icp2 icp1 icp0 clk_out heipl
* the buffer's specified load
cload clk_out 0 200f
.options method=gear reltol=1e-3
.control
set num_threads=1
set filetype=binary
save {vectors}
{progress}
write lock.raw {vectors}
let npts = length(time)
echo "time_points = $&npts"
quit
.endc
.end
"""


def edges(v: dict, vdd: float, f_ref: float) -> dict:
    """Rising vdd/2 crossings of ref (after enable), fb and clk_out in a record that runs half a
    reference period past the judged record: fb and clk_out are kept only up to its end, so that an
    fb edge just before the end (fb settles slightly early where the net charge is positive) is
    paired with its own reference edge, which falls just after it."""
    t = v["time"]
    t_stop = t[-1] - 0.5 / f_ref
    e = {name: lockdetect.rising_crossings(t, v[key], vdd / 2)
         for name, key in (("ref", "v(ref)"), ("fb", "v(xdut.fb)"), ("clk", "v(clk_out)"))}
    e["ref"] = e["ref"][e["ref"] > T_EN]
    e["fb"] = e["fb"][e["fb"] <= t_stop]
    e["clk"] = e["clk"][e["clk"] <= t_stop]
    return e


def measure(raw: Path, vdd: float, n: int, f_ref: float) -> tuple[dict, lockdetect.LockResult]:
    v = spiceraw.read(raw)
    t = v["time"]
    e = edges(v, vdd, f_ref)
    res = lockdetect.detect(e["ref"], e["fb"], e["clk"], n, f_ref, T_EN)
    figures = {}
    # power over the last 16 reference cycles of the judged record
    t1 = t[-1] - 0.5 / f_ref
    t0 = t1 - lockdetect.WINDOW / f_ref
    sel = (t >= t0) & (t <= t1)
    isup = -v["i(vsup)"][sel]
    figures["power_mw"] = vdd * np.trapezoid(isup, t[sel]) / (t[sel][-1] - t[sel][0]) * 1e3
    if res.acquisition is not None:
        figures["acquisition_us"] = res.acquisition * 1e6
    match = lockdetect.match_time(t, v["v(xdut.xcp.rep)"], v["v(xdut.vctrl)"], e["ref"], T_EN)
    if match is not None:
        figures["match_us"] = match * 1e6
        if res.acquisition is not None:
            figures["match_lag_us"] = (match - res.acquisition) * 1e6
    if res.locked:
        figures["lock_time_us"] = res.lock_time * 1e6
        figures["spo_ps"] = res.spo * 1e12
    return figures, res


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, default=6)
    ap.add_argument("--fref", type=float, default=None, help="reference (Hz); default 300 MHz / N")
    ap.add_argument("--corner", default=None, help="standalone run at a corner of the limits")
    ap.add_argument("--tstop", type=float, default=T_STOP)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--save", default="", help="more vectors to save, e.g. 'v(xdut.pgate)'")
    ap.add_argument("--maxstep", type=float, default=100e-12,
                    help="largest time step (s); 100 ps took 9 %% fewer points than 50 ps at tt, same figures")
    ap.add_argument("--model", choices=("on", "off"), default="off",
                    help="on: also run the real-number model with parameters simulated here")
    ap.add_argument("--code", type=int, default=CODE, choices=range(8), help="pump code icp[2:0]")
    ap.add_argument("--disturb", choices=DISTURBANCES, default="none",
                    help="a disturbance while locked (make relock): en low or the reference "
                         "stopped for 1 us, N 6 -> 5 -> 6, or the code 4 -> 0 -> 4")
    args = ap.parse_args()
    f_ref = args.fref or F_OUT / args.n
    if args.model == "on" and (args.code != CODE or args.disturb != "none"):
        print(f"lock bench: the model runs at code {CODE} without disturbance only", file=sys.stderr)
        return 2
    try:
        segs = schedule(args.disturb, args.n, args.code)
    except ValueError as e:
        print(f"lock bench: {e}", file=sys.stderr)
        return 2
    t_rec = t_record(args.disturb, args.tstop)

    try:
        header, netlist, workdir, vdd = kit.bench_inputs(
            CELLS, args.corner,
            Path(args.workdir or ROOT / "build" / "lock" / f"{args.corner}_n{args.n}"))
    except kit.BenchSetupError as e:
        print(f"lock bench: {e}", file=sys.stderr)
        return 2
    so = divider_so()
    params = None
    if args.model == "on":
        # the model's parameters first: a broken block run stops the bench before the long run
        if not model.BIN.exists():
            print(f"lock bench: {model.BIN} is missing; build it with `make model`", file=sys.stderr)
            return 1
        try:
            params = modelparams.simulate(header, netlist, workdir, vdd,
                                          log=lambda m: print(f"lock bench: {m}"))
        except (modelparams.LoopError, ValueError, OSError) as e:
            print(f"lock bench: model parameters: {e}", file=sys.stderr)
            return 1
        print("lock bench: model parameters: " + modelparams.describe(params), flush=True)
    link = workdir / "divider_cosim.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(so)
    deckfile = workdir / "lock.sp"
    # half a reference period past the judged record (edges())
    deckfile.write_text(deck(str(header), str(netlist), vdd, args.n, f_ref, t_rec + 0.5 / f_ref,
                             args.save, args.maxstep, args.code, args.disturb))
    raw = workdir / "lock.raw"
    if raw.exists():
        raw.unlink()
    rc, npts = run_ngspice(workdir)
    if rc != 0 or not raw.exists() or npts is None:
        print(f"lock bench: ngspice failed (exit {rc}); see {workdir}/lock.log", file=sys.stderr)
        return 1
    if args.disturb != "none":
        return report_relock(raw, vdd, f_ref, segs, args.disturb, npts)
    figures, res = measure(raw, vdd, args.n, f_ref)
    figures["time_points"] = npts
    good = sum(c.good for c in res.cycles)
    print(f"lock bench: N={args.n}, f_ref={f_ref/1e6:g} MHz, {len(res.cycles)} fb cycles, "
          f"{good} good, {res.tail_good} good at the end")
    if not res.locked:
        print("lock bench: no lock within the record (fewer than 16 good cycles at its end)")
    if "match_us" not in figures:
        print("lock bench: the matching loop never held |rep - vctrl| < 10 mV to the record's end")
    if params is not None:
        try:
            mres, rec = model.lock(params, workdir, n=args.n, f_ref=f_ref, t_en=T_EN,
                                   t_stop=args.tstop)
        except (model.ModelError, ValueError, OSError) as e:
            print(f"lock bench: model: {e}", file=sys.stderr)
            return 1
        tr = rec.trace
        np.savetxt(workdir / "model.csv", np.column_stack([tr[:, 0], tr[:, 1], tr[:, 2] / 1e6]),
                   delimiter=",", header="t_s,vctrl_v,f_mhz", comments="", fmt="%.6e")
        if mres.locked:
            figures["model_lock_time_us"] = mres.lock_time * 1e6
            if res.locked:
                figures["model_error_pct"] = (abs(mres.lock_time - res.lock_time)
                                              / res.lock_time * 100)
            if mres.acquisition is not None:
                figures["model_acquisition_us"] = mres.acquisition * 1e6
        else:
            print("lock bench: the model does not lock within the record")
    for name in ("lock_time_us", "acquisition_us", "match_us", "match_lag_us", "spo_ps",
                 "power_mw", "model_lock_time_us", "model_acquisition_us", "model_error_pct"):
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")
    print(f"time_points = {npts}")
    if res.locked and figures["lock_time_us"] <= LOCK_LIMIT_US:
        print(f"lock bench: lock in {figures['lock_time_us']:.3f} us meets the specification's "
              f"{LOCK_LIMIT_US:g} us")
    elif res.locked:
        print(f"lock bench: lock in {figures['lock_time_us']:.3f} us misses the specification's "
              f"{LOCK_LIMIT_US:g} us")
    else:
        print(f"lock bench: no lock in the {args.tstop * 1e6:g} us record: misses the "
              f"specification's {LOCK_LIMIT_US:g} us")
    return 0


def relock(raw: Path, vdd: float, f_ref: float, segs: list) -> list[lockdetect.LockResult]:
    """The lock definition applied to each segment of a disturbed record: the edges from the
    segment's start (its disturbance's end) to the next disturbance or the record's end, with the
    segment's N; each lock time counts from the segment's start."""
    v = spiceraw.read(raw)
    return judge_segments(edges(v, vdd, f_ref), v["time"][-1], f_ref, segs)


def judge_segments(e: dict, t_end: float, f_ref: float, segs: list) -> list[lockdetect.LockResult]:
    """The lock definition on each segment (start, end or None, N, code) of the edges e (ref, fb,
    clk); the last segment runs to t_end."""
    ends = [s[1] for s in segs[:-1]] + [t_end]
    out = []
    for (t0, _, n, _), t1 in zip(segs, ends):
        sel = {k: np.asarray(x)[(np.asarray(x) > t0) & (np.asarray(x) <= t1)] for k, x in e.items()}
        out.append(lockdetect.detect(sel["ref"], sel["fb"], sel["clk"], n, f_ref, t0))
    return out


def report_relock(raw: Path, vdd: float, f_ref: float, segs: list, disturb: str,
                  npts: int) -> int:
    """Prints lock_time_us (the first lock, from enable) and relock_us (en, ref) or relock1_us and
    relock2_us (n, code): each from the end of its disturbance to lock, by the lock definition."""
    res = relock(raw, vdd, f_ref, segs)
    names = ["lock_time_us"] + (["relock_us"] if len(segs) == 2 else ["relock1_us", "relock2_us"])
    ok = True
    for name, (t0, t1, n, code), r in zip(names, segs, res):
        span = f"{t0 * 1e6:.3f} us to {'the end' if t1 is None else f'{t1 * 1e6:.3f} us'}"
        good = sum(c.good for c in r.cycles)
        print(f"lock bench: {disturb}: N = {n}, code {code}, from {span}: {len(r.cycles)} fb "
              f"cycles, {good} good, {r.tail_good} good at the end")
        if r.acquisition is not None:
            print(f"{name.replace('_us', '')}_acquisition_us = {r.acquisition * 1e6:.4g}")
        if r.locked:
            print(f"{name} = {r.lock_time * 1e6:.4g}")
        else:
            print(f"lock bench: {name}: no lock in this segment")
            ok = False
    print(f"time_points = {npts}")
    print(f"lock bench: {disturb}: " + ("every segment locks" if ok else "a segment does not lock"))
    return 0


def run_ngspice(workdir: Path) -> tuple[int, int | None]:
    """Run lock.sp in workdir, log to lock.log, and pass its progress lines on with the wall time.

    Returns ngspice's exit code and the number of accepted time points it reported."""
    cmd = ["ngspice", "-b", "lock.sp"]
    if shutil.which("stdbuf"):
        cmd = ["stdbuf", "-oL", "-eL"] + cmd          # line by line, so progress shows as it comes
    start = time.monotonic()
    npts = None
    with open(workdir / "lock.log", "w") as log:
        proc = subprocess.Popen(cmd, cwd=workdir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        assert proc.stdout is not None
        for line in proc.stdout:
            log.write(line)
            if line.startswith("lock bench progress:"):
                mins = (time.monotonic() - start) / 60
                print(f"{line.strip()} (wall {mins:.1f} min)", flush=True)
            elif line.startswith("time_points = "):
                npts = int(float(line.split("=")[1]))
        rc = proc.wait()
    return rc, npts


if __name__ == "__main__":
    sys.exit(main())
