"""make datasheet's own ngspice runs: the curves that no signoff bench records.

  vco     the vco leaf into 200 fF (the vco bench's copies: enabled from the start, each ring
          started from its node held low at the operating point), one copy a control voltage
          from 0 to VDD in 0.1 V steps (and VDD itself), at each corner's process, supply and
          resistor/capacitor corner and at -40, 27 and 125 C; models from heipl.kit.header_for,
          the cells (the extracted vco) of the signoff run's vco folder.
          Frequency of each copy from the rising VDD/2 crossings of clk_out between 30 and 70 ns
          (heipl.loopbench), each settled (its two halves within 0.5 %).
  cp      the extracted pump of the signoff run (header lines and cells.spice of its
          spec/cp/CORNER/ folder) at code 4, output held by a staircase from VDD - 0.5 V down to
          0.5 V in CP_POINTS steps (the cp bench's method: one pump with up and down on gives
          Iup - Idn, one with up only gives Iup; each read 20 ns before its step ends).
  pfd_cp  the PFD driving the extracted pump (header lines and cells.spice of the signoff run's
          spec/pfd_cp/CORNER/ folder) at fixed phase offsets from -1 to +1 ns, output held at
          VDD/2, 50 MHz reference: net charge per reference cycle over cycles 3-5, as
          benches/pfd_cp.sp measures it.

Each run has its own folder under the build folder (build/datasheet/ by default), with the
deck (run.sp), its header and cells, a .spiceinit with signoff's settings (one thread) and
run.log; every run uses KLU, as signoff's runs of the extracted leaves do. At most WORKERS
ngspice runs at once (two unless --jobs says otherwise). A folder whose deck, header and cells are unchanged
and whose output exists is reused (its stamp file holds their hash); --rerun runs all again.
"""
from __future__ import annotations

import hashlib
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from heipl import kit, loopbench, spiceraw
from heipl.crossed import SPICEINIT

VCO_STEP = 0.1                  # V between control voltages of the tuning sweep
VCO_TEMPS = (-40, 27, 125)      # the temperatures of the vco rows (signoff/heipl.limits.toml)
CP_POINTS = 49                  # window points of the pump run (cp bench: 25)
CP_FIRST = 4e-6                 # first step: operating point and the op-amp's settling
CP_HOLD = 3e-6                  # every later step (the op-amp loop crosses over >= 1.6 MHz)
CP_READ = 20e-9                 # read this long before a step ends
PFD_OFFSETS_PS = (-1000, -500, -250, -100, 0, 100, 250, 500, 1000)
PFD_WINDOW = (45e-9, 105e-9)    # cycles 3-5 of the 50 MHz reference, as benches/pfd_cp.sp
PFD_CYCLES = 3
WORKERS = 2                     # ngspice runs at once (make datasheet JOBS=N sets it)


class RunError(RuntimeError):
    """An own run failed or its output cannot be read: the datasheet is not written."""


@dataclass
class Job:
    name: str                               # folder under the build folder, e.g. "vco/tt_27"
    deck: str                               # run.sp
    files: dict[str, str] = field(default_factory=dict)   # header.spice, cells.spice, ...
    output: str = ""                        # the file the run must leave
    what: str = ""                          # words for progress lines and errors


def header_lines(run_sp: Path) -> tuple[str, float]:
    """The model header of a signoff deck run (its lines before `.include cells.spice`) and
    the supply it sets (.param vdd)."""
    if not run_sp.exists():
        raise RunError(f"{run_sp} is missing")
    lines = run_sp.read_text().splitlines()
    try:
        end = next(i for i, l in enumerate(lines) if l.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise RunError(f"{run_sp}: no '.include cells.spice' line ends its header") from None
    head = lines[:end]
    m = [re.match(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", l.strip()) for l in head]
    vdds = [float(x.group(1)) for x in m if x]
    if len(vdds) != 1:
        raise RunError(f"{run_sp}: its header sets .param vdd {len(vdds)} times, not once")
    return "\n".join(head[1:]) + "\n", vdds[0]


def _stamp(job: Job) -> str:
    h = hashlib.sha256(job.deck.encode())
    for name in sorted(job.files):
        h.update(name.encode() + b"\0" + job.files[name].encode())
    return h.hexdigest()


def run_job(job: Job, build: Path, rerun: bool) -> tuple[Path, str]:
    folder = build / job.name
    stamp = _stamp(job)
    if (not rerun and (folder / "stamp").exists() and (folder / "stamp").read_text() == stamp
            and (folder / job.output).exists()):
        return folder, "reused"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(job.deck)
    t0 = time.monotonic()
    try:
        loopbench.run_ngspice(folder, "run")
    except loopbench.LoopError as e:
        raise RunError(f"{job.what}: {e}") from None
    if not (folder / job.output).exists():
        raise RunError(f"{job.what}: ngspice left no {job.output} in {folder}")
    (folder / "stamp").write_text(stamp)
    return folder, f"{time.monotonic() - t0:.0f} s"


def run_all(jobs: list[Job], build: Path, rerun: bool) -> dict[str, Path]:
    """Run the jobs, WORKERS at a time, in the order given (longest first); stop on any failure."""
    out = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = [(j, ex.submit(run_job, j, build, rerun)) for j in jobs]
        try:
            for j, f in futs:
                folder, how = f.result()
                print(f"datasheet: {j.what}: {how}", flush=True)
                out[j.name] = folder
        except BaseException:
            for _, f in futs:           # the runs not started yet are dropped
                f.cancel()
            raise
    return out


# ---- VCO tuning: vco copies from 0 to VDD ----

def vco_voltages(vdd: float) -> list[float]:
    vs = [round(k * VCO_STEP, 4) for k in range(int(np.floor(vdd / VCO_STEP + 1e-9)) + 1)]
    if vdd - vs[-1] > 1e-6:
        vs.append(round(vdd, 4))
    return vs


def deck_vco(vdd: float, vs: list[float]) -> str:
    """The vco bench's copies (the vco leaf into 200 fF, an ideal 10 uA sink on ib_v2i): each
    enabled from the start, so that its V2I's bias is the operating point's, settled, and its
    ring started from its node held low there (.ic). (With en rising at 1 ns, as in the loop
    bench, a copy near the V2I's turn-on was still speeding up after 40 ns: 110 MHz over
    40-70 ns against 118.8 MHz settled at 0.5 V, tt, 27 C.)"""
    lines = ["* HEIPL datasheet: VCO tuning (vco copies into 200 fF)",
             ".include header.spice", ".include cells.spice",
             f"vsup vdd 0 {vdd}"]
    for k, v in enumerate(vs):
        lines += [f"vc{k} c{k} 0 {v}",
                  f"xo{k} c{k} ib{k} vdd k{k} vdd 0 vco",
                  f"ib{k} ib{k} 0 10u",
                  f"cl{k} k{k} 0 200f",
                  f".ic v(xo{k}.ring)=0"]
    vecs = " ".join(f"v(k{k})" for k in range(len(vs)))
    lines += [".control", "set num_threads=1", "set filetype=binary", f"save {vecs}",
              f"tran 10p {loopbench.T_MEAS[1] + 1e-9:.4e} 0 20p", f"write tune.raw {vecs}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def vco_job(corner: dict, temp: float, cells: Path) -> Job:
    name = f"vco/{corner['name']}_temp_{temp:g}"
    if not cells.exists():
        raise RunError(f"{cells} is missing (the signoff run's vco cells)")
    header = kit.header_for(f"{corner['name']} at {temp:g} C", corner["process"], temp,
                            corner["vdd"], corner.get("res", "nom"), corner.get("cap", "nom"))
    header += ".options klu\n"          # the extracted core's coupling capacitors (signoff's runs use it)
    deck = deck_vco(corner["vdd"], vco_voltages(corner["vdd"]))
    return Job(name, deck, {"header.spice": header, "cells.spice": cells.read_text()},
               "tune.raw", f"VCO tuning at {corner['name']}, {temp:g} C")


def vco_measure(folder: Path, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """(control voltages, frequencies in Hz) of a tuning run."""
    vs = vco_voltages(vdd)
    d = spiceraw.read(folder / "tune.raw")
    t = d["time"]
    f = []
    for k, v in enumerate(vs):
        e = loopbench.rising_edges(t, d[f"v(k{k})"], vdd / 2)
        e = e[(e >= loopbench.T_MEAS[0]) & (e <= loopbench.T_MEAS[1])]
        if e.size < 3:
            raise RunError(f"VCO tuning in {folder}: the copy at {v} V has {e.size} edges "
                           f"between {loopbench.T_MEAS[0]*1e9:g} and {loopbench.T_MEAS[1]*1e9:g} ns")
        f.append((e.size - 1) / (e[-1] - e[0]))
        mid = (loopbench.T_MEAS[0] + loopbench.T_MEAS[1]) / 2
        a, b = e[e <= mid], e[e > mid]
        if a.size < 2 or b.size < 2:
            raise RunError(f"VCO tuning in {folder}: the copy at {v} V has too few edges")
        fa, fb = (a.size - 1) / (a[-1] - a[0]), (b.size - 1) / (b[-1] - b[0])
        if abs(fb - fa) > 0.005 * fb:
            raise RunError(f"VCO tuning in {folder}: the copy at {v} V has not settled "
                           f"({fa/1e6:.2f} then {fb/1e6:.2f} MHz)")
    return np.array(vs), np.array(f)


# ---- pump currents across the window (extracted pump) ----

def cp_steps(vdd: float) -> tuple[np.ndarray, np.ndarray, float]:
    """Window voltages (VDD - 0.5 V down to 0.5 V), the time each is read, and the stop time."""
    v = np.linspace(vdd - 0.5, 0.5, CP_POINTS)
    ends = CP_FIRST + CP_HOLD * np.arange(CP_POINTS)
    return v, ends - CP_READ, float(ends[-1])


def cp_job(corner: str, folder: Path) -> Job:
    head, vdd = header_lines(folder / "run.sp")
    cells = folder / "cells.spice"
    if not cells.exists():
        raise RunError(f"{cells} is missing (the signoff run's extracted pump)")
    v, _, t_stop = cp_steps(vdd)
    ends = CP_FIRST + CP_HOLD * np.arange(CP_POINTS)
    pts = [f"0 {v[0]:.6f}"]
    for k in range(1, CP_POINTS):
        pts.append(f"{ends[k - 1]:.6e} {v[k - 1]:.6f} {ends[k - 1] + 10e-9:.6e} {v[k]:.6f}")
    pts.append(f"{t_stop:.6e} {v[-1]:.6f}")
    pwl = "\n+ ".join(pts)
    deck = f"""* HEIPL datasheet: pump up and down currents across the window, code 4, {corner}
{head}.include cells.spice
vdd vdd 0 {vdd}
vo vo 0 pwl({pwl})
vhi hi 0 {vdd}
vlo lo 0 0
* ports: up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss; code 4
* both on: its output current is Iup - Idn of one pump
XP hi lo hi lo lo lo hi hi ibp vop opp opp vdd 0 cp
vmp vo vop 0
ip ibp 0 10u
* up only: Iup
XU hi lo lo hi lo lo hi hi ibu vou opu opu vdd 0 cp
vmu vo vou 0
iu ibu 0 10u
.control
set num_threads=1
set filetype=binary
save v(vo) i(vmp) i(vmu)
tran 20n {t_stop:.6e} 0 50n
write cpw.raw v(vo) i(vmp) i(vmu)
quit
.endc
.end
"""
    return Job(f"cp/{corner}", deck, {"cells.spice": cells.read_text()}, "cpw.raw",
               f"pump currents at {corner}")


def cp_measure(folder: Path, vdd: float) -> dict[str, np.ndarray]:
    """vctrl, Iup, Idn (A) and the mismatch |Iup - Idn| / mean (%) at the window points."""
    v, t_read, _ = cp_steps(vdd)
    d = spiceraw.read(folder / "cpw.raw")
    t = d["time"]
    vo = np.interp(t_read, t, d["v(vo)"])
    if np.max(np.abs(vo - v)) > 1e-3:
        raise RunError(f"pump run in {folder}: the output was not at its window points")
    inet = -np.interp(t_read, t, d["i(vmp)"])
    iup = -np.interp(t_read, t, d["i(vmu)"])
    idn = iup - inet
    mean = (iup + idn) / 2
    if not np.all(mean > 0):
        raise RunError(f"pump run in {folder}: a mean current is not positive")
    return {"v": v, "iup": iup, "idn": idn, "mismatch": np.abs(inet) / mean * 100}


# ---- PFD driving the pump: charge per cycle against phase offset ----

def pfd_cp_job(corner: str, folder: Path) -> Job:
    head, vdd = header_lines(folder / "run.sp")
    cells = folder / "cells.spice"
    if not cells.exists():
        raise RunError(f"{cells} is missing (the signoff run's PFD and extracted pump)")
    lines = [f"* HEIPL datasheet: PFD and pump, net charge per cycle against phase offset, {corner}",
             head.rstrip("\n"), ".include cells.spice",
             f"vdd vdd 0 {vdd}", f"ven en 0 pwl(0 0 2n 0 2.05n {vdd})",
             f"vhi hi 0 {vdd}", "vlo lo 0 0",
             f"vref ref 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)"]
    for k, off in enumerate(PFD_OFFSETS_PS):
        lines += [f"* copy {k}: offset {off} ps (fb - ref)",
                  f"vfb{k} fb{k} 0 pulse(0 {vdd} {10000 + off}p 30p 30p 9.97n 20n)",
                  f"XF{k} ref fb{k} en up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
                  f"XC{k} up{k} upb{k} dn{k} dnb{k} lo lo hi hi ib{k} vc{k} pg{k} pg{k} vdd 0 cp",
                  f"ib{k} ib{k} 0 10u",
                  f"vh{k} vc{k} 0 {vdd / 2}"]
    vecs = " ".join(f"i(vh{k})" for k in range(len(PFD_OFFSETS_PS)))
    lines += [".control", "set num_threads=1", "set filetype=binary", f"save {vecs}",
              "tran 5p 106n 0 20p", f"write pfdcp.raw {vecs}", "quit", ".endc", ".end", ""]
    return Job(f"pfd_cp/{corner}", "\n".join(lines), {"cells.spice": cells.read_text()},
               "pfdcp.raw", f"PFD and pump transfer at {corner}")


def pfd_cp_measure(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """(offsets in s, net charge per reference cycle in C, into vctrl positive)."""
    d = spiceraw.read(folder / "pfdcp.raw")
    t = d["time"]
    sel = (t >= PFD_WINDOW[0]) & (t <= PFD_WINDOW[1])
    if sel.sum() < 100:
        raise RunError(f"PFD and pump run in {folder}: too few points in the window")
    q = []
    for k in range(len(PFD_OFFSETS_PS)):
        ts = np.concatenate(([PFD_WINDOW[0]], t[sel], [PFD_WINDOW[1]]))
        y = d[f"i(vh{k})"]
        ys = np.concatenate(([np.interp(PFD_WINDOW[0], t, y)], y[sel],
                             [np.interp(PFD_WINDOW[1], t, y)]))
        q.append(np.trapezoid(ys, ts) / PFD_CYCLES)
    return np.array(PFD_OFFSETS_PS) * 1e-12, np.array(q)
