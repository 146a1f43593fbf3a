# ------------------------------------------------------------------------------------------------
# crossed: block benches at crossed process, supply and temperature corners
# ------------------------------------------------------------------------------------------------
"""Crossed corners (make crossed): each block's shortest bench once, outside CI, at crossings that
the specification's ranges allow (-40 to 125 C, 1.62 to 1.98 V, any process, resistor and
capacitor corner) but the three locked corners do not:

  a  ss transistors, -40 C, 1.62 V, low resistors and capacitors
  b  ff transistors, 125 C, 1.62 V, typical resistors and capacitors
  c  tt transistors, 27 C, 1.8 V, high resistors and capacitors
  d  tt transistors, 27 C, 1.8 V, low resistors and capacitors

Benches: vco, cp, opamp, pfd (the decks in benches/, run as plain ngspice decks with a model
header from heipl.kit.header_for and the leaf cells of circuits/ included directly) and the loop
bench (heipl.loopbench, given the same header and cells through its SIGNOFF_* variables). One run
folder a combination and bench under build/crossed/; at most two ngspice runs at once. Writes
docs/crossed-corners.md: every figure, and for each row of signoff/heipl.limits.toml (and the
project's own rows in signoff/heipl.toml) that has the figure, whether it would hold there.
"""
from __future__ import annotations

import datetime
import hashlib
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from heipl import kit

ROOT = kit.ROOT
OUT = ROOT / "build" / "crossed"
DOC = ROOT / "docs" / "crossed-corners.md"
LEAF_FILES = ["bias.spice", "pfd.spice", "cp.spice", "cp_opamp.spice", "cp_buf.spice",
              "lpf.spice", "vco.spice", "v2i.spice", "ring.spice", "buf.spice"]
# the settings signoff's runs use (its .spiceinit), so that the figures compare with its own
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

COMBOS = [
    # name, process, temp, vdd, res, cap, words
    ("a_ss_m40_1v62_rclow", "ss", -40, 1.62, "low", "low",
     "ss transistors, -40 C, 1.62 V, low resistors and capacitors"),
    ("b_ff_125_1v62_rcnom", "ff", 125, 1.62, "nom", "nom",
     "ff transistors, 125 C, 1.62 V, typical resistors and capacitors"),
    ("c_tt_27_1v80_rchigh", "tt", 27, 1.8, "high", "high",
     "tt transistors, 27 C, 1.8 V, high resistors and capacitors"),
    ("d_tt_27_1v80_rclow", "tt", 27, 1.8, "low", "low",
     "tt transistors, 27 C, 1.8 V, low resistors and capacitors"),
]
DECKS = {"vco": "benches/vco.sp", "cp": "benches/cp.sp", "opamp": "benches/opamp.sp",
         "pfd": "benches/pfd.sp"}
BENCHES = ["vco", "cp", "opamp", "pfd", "loop"]
FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# figures worth a line in the table besides those that rows judge
SHOWN = {
    "vco": ["f_v0_mhz", "f_vmin_mhz", "f_vmax_mhz", "f_vdd_mhz", "f_mid_mhz", "kvco_mhz_v", "duty_pct"],
    "cp": ["mismatch_pct", "icp_ua", "iup_0v_ua", "iup_0v25_ua"],
    "opamp": ["pm_deg", "ugf_mhz"],
    "pfd": ["reset_ps", "skew_ps", "gain_p50_ps", "gain_m50_ps", "power_uw", "dis_max_mv"],
    "loop": ["pm_deg", "fc_mhz", "kvco_mhz_v", "vlock_v", "icp_ua", "v2i_pole_mhz"],
}


def rows() -> list[dict]:
    """Rows of the locked limits, then the project's own rows, each with its source."""
    out = []
    for path, src in ((kit.LIMITS, "limits"), (ROOT / "signoff" / "heipl.toml", "project")):
        with open(path, "rb") as fh:
            for r in tomllib.load(fh).get("spec", []):
                out.append(dict(r, source=src))
    return out


def cells_file(folder: Path) -> Path:
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f).read_text() for f in LEAF_FILES))
    return path


def prepare(combo: tuple, bench: str) -> Path:
    name, proc, temp, vdd, res, cap, _ = combo
    folder = OUT / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / "header.spice").write_text(kit.header_for(name, proc, temp, vdd, res, cap))
    cells_file(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if bench in DECKS:
        body = (ROOT / DECKS[bench]).read_text().splitlines()
        deck = [f"* crossed corner {name}: {DECKS[bench]}", ".include header.spice",
                ".include cells.spice", ".option seed=1"] + body[1:]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
    return folder


def run_one(combo: tuple, bench: str) -> dict:
    folder = prepare(combo, bench)
    t0 = time.time()
    if bench in DECKS:
        r = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                           stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    else:
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_VDD=str(combo[3]), SIGNOFF_CORNER=combo[0])
        r = subprocess.run([sys.executable, "-m", "heipl.loopbench"], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        text = r.stdout + r.stderr
        (folder / "run.log").write_text(text)
    figs = {}
    for line in text.splitlines():
        m = FIG_RE.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    errors = [l.strip() for l in text.splitlines()
              if re.search(r"\berror\b|failed|singular|timestep too small", l, re.I)]
    return {"combo": combo[0], "bench": bench, "rc": r.returncode, "figs": figs,
            "errors": errors[:3], "minutes": (time.time() - t0) / 60, "folder": folder}


def judge(value: float, row: dict) -> bool:
    return (("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"]))


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} ... {row['max']}{unit}"
    return (f">= {row['min']}" if "min" in row else f"<= {row['max']}") + unit


def circuits_state() -> list[str]:
    """Which circuits were run: the commit and whether each file differs from it (read only)."""
    lines = []
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches"],
                                 cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
        changed = [c[3:] for c in changed if c.strip()]
        lines.append(f"Working tree on commit {head}; files that differ from it or are new: "
                     + (", ".join(changed) if changed else "none") + ".")
    except OSError:
        lines.append("Commit unknown (no git).")
    lines.append("")
    lines.append("| file | sha256 (first 12) |")
    lines.append("|---|---|")
    for f in LEAF_FILES + [DECKS[b] for b in DECKS] + ["heipl/loopbench.py"]:
        p = ROOT / ("circuits/" + f if not "/" in f else f)
        lines.append(f"| {p.relative_to(ROOT)} | {hashlib.sha256(p.read_bytes()).hexdigest()[:12]} |")
    return lines


def report(results: list[dict], started: str) -> str:
    all_rows = rows()
    out = [
        "# Crossed corners",
        "",
        f"Generated by `make crossed` (`python3 -m heipl.crossed`), started {started}; do not edit: "
        "rerun it. Each block's shortest bench once, outside CI, at crossings of process, supply, "
        "temperature and resistor/capacitor corner that the specification's ranges allow but the "
        "three locked corners do not. Schematic netlists (no extraction), nominal devices (no "
        "mismatch), the combination's own temperature only (signoff's `vco` rows also run -40, 27 "
        "and 125 C at each corner). Run folders: build/crossed/COMBINATION/BENCH/.",
        "",
        "Rows: each row of signoff/heipl.limits.toml (and the project's own rows in "
        "signoff/heipl.toml, marked *project*) whose figure the bench prints; `holds` means the "
        "figure meets the row's limit at this combination. Rows that need the fixed-seed mismatch "
        "run (`samples`) are not judged here.",
        "",
        "## State of the circuits that were run",
        "",
    ] + circuits_state() + ["", "## Combinations", ""]
    for c in COMBOS:
        out.append(f"- **{c[0]}**: {c[6]}")
    out += ["", "## Summary", "", "| combination | bench | run | rows that fail |", "|---|---|---|---|"]
    detail = []
    for c in COMBOS:
        detail += [f"## {c[0]}: {c[6]}", "", "| bench | figure | value | row | limit | verdict |",
                   "|---|---|---|---|---|---|"]
        for b in BENCHES:
            res = next(r for r in results if r["combo"] == c[0] and r["bench"] == b)
            figs = res["figs"]
            ok_run = res["rc"] == 0
            fails = []
            names = list(dict.fromkeys(SHOWN[b] + [k.split(".")[1] for k in
                                                   (r["figure"] for r in all_rows)
                                                   if k.split(".")[0] == b]))
            for name in names:
                rws = [r for r in all_rows if r["figure"] == f"{b}.{name}" and "samples" not in r]
                val = figs.get(name)
                vtxt = f"{val:.4g}" if val is not None else "**not printed**"
                if not rws:
                    if val is not None or name in SHOWN[b][:2]:
                        detail.append(f"| {b} | {name} | {vtxt} | (no row) | | |")
                    continue
                for r in rws:
                    tag = r["name"] + (" *project*" if r["source"] == "project" else "")
                    if r.get("corners"):
                        tag += f" (row held at {', '.join(r['corners'])} only)"
                    if val is None:
                        verdict = "**no figure**"
                        fails.append(f"{r['name']} (no figure)")
                    elif judge(val, r):
                        verdict = "holds"
                    else:
                        verdict = "**fails**"
                        fails.append(f"{r['name']} ({val:.4g}, {limit_text(r)})")
                    detail.append(f"| {b} | {name} | {vtxt} | {tag} | {limit_text(r)} | {verdict} |")
            run_txt = (f"ok, {res['minutes']:.1f} min" if ok_run else
                       f"**failed** (exit {res['rc']}{': ' + res['errors'][0] if res['errors'] else ''})")
            out.append(f"| {c[0]} | {b} | {run_txt} | {'; '.join(fails) if fails else 'none'} |")
        detail.append("")
    return "\n".join(out + [""] + detail) + "\n"


def main() -> int:
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(c, b) for c in COMBOS for b in BENCHES if b in DECKS]
    results = []
    with ThreadPoolExecutor(max_workers=2) as ex:          # at most two ngspice runs at once
        for res in ex.map(lambda cb: run_one(*cb), jobs):
            print(f"crossed: {res['combo']} {res['bench']}: exit {res['rc']}, "
                  f"{len(res['figs'])} figures, {res['minutes']:.1f} min", flush=True)
            results.append(res)
    for c in COMBOS:                                       # the loop bench runs two decks at once itself
        res = run_one(c, "loop")
        print(f"crossed: {res['combo']} loop: exit {res['rc']}, {res['figs']}", flush=True)
        results.append(res)
    DOC.write_text(report(results, started))
    print(f"crossed: wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
