"""Lock bench: the whole HEIPL circuit on transistors, from enable to lock, at one corner.

The deck wires circuits/heipl.spice (every analog block as transistors, the divider through d_cosim
and Verilator) to a reference clock, the bench's 10 uA bias, a supply and a 200 fF load on clk_out.
`en` rises mid reference period, 30 ns in; before that the loop filter holds vctrl at 0 and the PFD
and the divider are in reset. After a 4 us transient the lock detector reads the rising threshold
crossings (vdd/2) of ref, fb and clk_out, and the bench prints:

    lock_time_us    enable to lock, by the architecture's definition (heipl.lockdetect)
    acquisition_us  enable to the first cycle with the output frequency within 0.5 %
    spo_ps          mean PFD phase error (fb - ref) over the last 16 reference cycles
    power_mw        vdd times the mean supply current over the last 16 reference cycles
                    (the bench's bias current is drawn from vdd too; d_cosim draws none)

Figures that need lock (lock_time_us, spo_ps) are not printed without it, and the bench says so.
In signoff it runs as a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD.
Standalone (make lock): python3 -m heipl.lockbench --corner CORNER --n N [--fref F].
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from heipl import kit, lockdetect, spiceraw

ROOT = kit.ROOT
T_EN = 30e-9
T_STOP = 4.0e-6
F_OUT = 300e6
CODE = 4                         # pump code 4 = 40 uA
CELLS = ["bias", "pfd", "cp", "lpf", "v2i", "vco", "buf"]
CELL_FILES = {"cp": ["cp.spice", "cp_opamp.spice", "cp_buf.spice"]}


def divider_so() -> Path:
    so = ROOT / "build" / "divider" / "divider_cosim.so"
    if not so.exists():
        raise SystemExit(f"lock bench: {so} is missing; build it with `make divider`")
    return so


def deck(header: str, netlist: str, vdd: float, n: int, f_ref: float, t_stop: float,
         extra_save: str = "") -> str:
    t_ref = 1.0 / f_ref
    # first reference edge such that enable lands mid-period (review DR-4)
    td = (T_EN + t_ref / 2) % t_ref
    if td < 1e-9:
        td += t_ref
    bits_n = [(n >> b) & 1 for b in (3, 2, 1, 0)]
    bits_c = [(CODE >> b) & 1 for b in (2, 1, 0)]
    lvl = lambda b: f"{vdd if b else 0}"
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
save v(ref) v(xdut.fb) v(clk_out) i(vsup) v(xdut.vctrl) {extra_save}
tran 10p {t_stop:.6e} 0 50p
write lock.raw v(ref) v(xdut.fb) v(clk_out) i(vsup) v(xdut.vctrl) {extra_save}
quit
.endc
.end
"""


def standalone_netlist(workdir: Path) -> Path:
    """The cells' schematics in one file, as signoff's $SIGNOFF_NETLIST would give them."""
    parts = []
    for cell in CELLS:
        for f in CELL_FILES.get(cell, [f"{cell}.spice"]):
            parts.append((ROOT / "circuits" / f).read_text())
    path = workdir / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def measure(raw: Path, vdd: float, n: int, f_ref: float) -> tuple[dict, lockdetect.LockResult]:
    v = spiceraw.read(raw)
    t = v["time"]
    th = vdd / 2
    edges = {name: lockdetect.rising_crossings(t, v[key], th)
             for name, key in (("ref", "v(ref)"), ("fb", "v(xdut.fb)"), ("clk", "v(clk_out)"))}
    edges["ref"] = edges["ref"][edges["ref"] > T_EN]
    res = lockdetect.detect(edges["ref"], edges["fb"], edges["clk"], n, f_ref, T_EN)
    figures = {}
    # power over the last 16 reference cycles of the record
    t1 = t[-1]
    t0 = t1 - lockdetect.WINDOW / f_ref
    sel = t >= t0
    isup = -v["i(vsup)"][sel]
    figures["power_mw"] = vdd * np.trapezoid(isup, t[sel]) / (t[sel][-1] - t[sel][0]) * 1e3
    if res.acquisition is not None:
        figures["acquisition_us"] = res.acquisition * 1e6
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
    args = ap.parse_args()
    f_ref = args.fref or F_OUT / args.n

    if args.corner:
        workdir = Path(args.workdir or ROOT / "build" / "lock" / f"{args.corner}_n{args.n}").resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "header.spice").write_text(kit.header(args.corner))
        header = workdir / "header.spice"
        netlist = standalone_netlist(workdir)
        vdd = kit.corners()[args.corner]["vdd"]
    else:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            workdir = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as e:
            print(f"lock bench: {e} is not set; give --corner to run outside signoff", file=sys.stderr)
            return 2
    so = divider_so()
    link = workdir / "divider_cosim.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(so)
    deckfile = workdir / "lock.sp"
    deckfile.write_text(deck(str(header), str(netlist), vdd, args.n, f_ref, args.tstop, args.save))
    run = subprocess.run(["ngspice", "-b", "-o", "lock.log", "lock.sp"], cwd=workdir)
    raw = workdir / "lock.raw"
    if run.returncode != 0 or not raw.exists():
        print(f"lock bench: ngspice failed (exit {run.returncode}); see {workdir}/lock.log",
              file=sys.stderr)
        return 1
    figures, res = measure(raw, vdd, args.n, f_ref)
    good = sum(c.good for c in res.cycles)
    print(f"lock bench: N={args.n}, f_ref={f_ref/1e6:g} MHz, {len(res.cycles)} fb cycles, "
          f"{good} good, {res.tail_good} good at the end")
    if not res.locked:
        print("lock bench: no lock within the record (fewer than 16 good cycles at its end)")
    for name in ("lock_time_us", "acquisition_us", "spo_ps", "power_mw"):
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
