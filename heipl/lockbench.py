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

With --model (the `lock` bench) it also runs the loop's real-number model at the same corner:
first the model's parameters from this run's own block simulations (heipl.modelparams), then,
after the transistor run, the model from the same start, judged by the same lock detector:

    model_lock_time_us  the model's lock time
    model_error_pct     |model - transistors| / transistors, in % (the specification's 20 %)

and it leaves model.csv (t_s, vctrl_v, f_mhz: the model's record, 1 ns apart) for the datasheet.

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
CELLS = ["bias", "pfd", "cp", "lpf", "vco"]
# vectors every run writes: the detector's edges, the supply current, and the pump's matching loop
SAVED = ["v(ref)", "v(xdut.fb)", "v(clk_out)", "i(vsup)", "v(xdut.vctrl)", "v(xdut.xcp.rep)"]


def divider_so() -> Path:
    so = ROOT / "build" / "divider" / "divider_cosim.so"
    if not so.exists():
        raise SystemExit(f"lock bench: {so} is missing; build it with `make divider`")
    return so


def deck(header: str, netlist: str, vdd: float, n: int, f_ref: float, t_stop: float,
         extra_save: str = "", max_step: float = 100e-12) -> str:
    t_ref = 1.0 / f_ref
    # first reference edge such that enable lands mid-period (review DR-4)
    td = (T_EN + t_ref / 2) % t_ref
    if td < 1e-9:
        td += t_ref
    bits_n = [(n >> b) & 1 for b in (3, 2, 1, 0)]
    bits_c = [(CODE >> b) & 1 for b in (2, 1, 0)]
    lvl = lambda b: f"{vdd if b else 0}"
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
    return f"""* HEIPL lock bench: N={n}, f_ref={f_ref/1e6:g} MHz, code {CODE}
.include {header}
.include {netlist}
.include {ROOT}/circuits/divider.spice
.include {ROOT}/circuits/heipl.spice
vsup vdd 0 {vdd}
* the bench's 10 uA bias, sourced from vdd into ibias
ibias vdd ibias 10u
vref ref 0 pulse(0 {vdd} {td - 25e-12:.6e} 50p 50p {t_ref/2 - 50e-12:.6e} {t_ref:.6e})
ven en 0 pwl(0 0 {T_EN - 25e-12:.6e} 0 {T_EN + 25e-12:.6e} {vdd})
vn3 n3 0 {lvl(bits_n[0])}
vn2 n2 0 {lvl(bits_n[1])}
vn1 n1 0 {lvl(bits_n[2])}
vn0 n0 0 {lvl(bits_n[3])}
vc2 icp2 0 {lvl(bits_c[0])}
vc1 icp1 0 {lvl(bits_c[1])}
vc0 icp0 0 {lvl(bits_c[2])}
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
    ap.add_argument("--model", action="store_true",
                    help="also run the real-number model with parameters simulated here")
    args = ap.parse_args()
    f_ref = args.fref or F_OUT / args.n

    try:
        header, netlist, workdir, vdd = kit.bench_inputs(
            CELLS, args.corner,
            Path(args.workdir or ROOT / "build" / "lock" / f"{args.corner}_n{args.n}"))
    except kit.BenchSetupError as e:
        print(f"lock bench: {e}", file=sys.stderr)
        return 2
    so = divider_so()
    params = None
    if args.model:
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
    deckfile.write_text(deck(str(header), str(netlist), vdd, args.n, f_ref, args.tstop + 0.5 / f_ref,
                             args.save, args.maxstep))
    raw = workdir / "lock.raw"
    if raw.exists():
        raw.unlink()
    rc, npts = run_ngspice(workdir)
    if rc != 0 or not raw.exists() or npts is None:
        print(f"lock bench: ngspice failed (exit {rc}); see {workdir}/lock.log", file=sys.stderr)
        return 1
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
