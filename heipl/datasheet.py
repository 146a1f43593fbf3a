"""Datasheet generator: docs/datasheet.md and its PNG plots, from a finished signoff run.

    python3 -m heipl.datasheet --run build/signoff/heipl --out docs [--build build/datasheet]
                               [--modes build/modes/modes.json] [--jobs 2] [--rerun]

Reads the run that `signoff run signoff/heipl.toml` left (report.json, spec/values.csv and the
bench folders under spec/), the runs of the drawn leaves' configurations beside it (signoff/cp,
vco, pfd, bias and lpf.toml: each leaf's area and checks), the record of `make modes` (lock time
per pump code and divide ratio), the project's limits, configuration (signoff/heipl.toml) and
open list (signoff/pending), and makes its own ngspice runs (heipl.datasheet_runs) for the
curves that no bench records. Every input is checked before any run starts: a missing one stops
the generator with its name (exit 1) and nothing is written. Every number in the text comes from
these inputs; the only constants below are design facts of the ports, the estimate's assumptions
for the LC comparison (stated in the text as such) and figures quoted from the published work.

Writes OUT/datasheet.md and OUT/datasheet-{vco,lock,cp,pfd-cp,loop,spur}.png (900 x 500 px);
the leaves' layout pictures are OUT/NAME-layout.png, made by `make layout-plot`, which this only
reads.
"""
from __future__ import annotations

import argparse
import csv
import datetime
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from heipl import datasheet_runs as dr
from heipl import kit, lockbench, lockdetect, loopbench, spiceraw

ROOT = kit.ROOT
MAIN = "tt_1v80_27"                 # the typical corner: lock plot, power
LOCK_N, LOCK_F_REF = 6, 50e6        # the lock bench's main case (signoff/heipl.toml)
LOCK_LIMIT_US = lockbench.LOCK_LIMIT_US
WINDOW_EDGE = 0.5                   # V: the control window is 0.5 V ... VDD - 0.5 V (the rows)
MODEL_ROWS = {"loop_phase_margin", "loop_pm_modes", "reference_spur", "model_agreement"}
LEAVES = ("cp", "vco", "pfd", "bias", "lpf")   # the drawn leaves, each with signoff/NAME.toml
LEAF_WORDS = {"cp": "the charge pump with its op-amp and follower", "vco": "the VCO core (V2I, "
              "ring and buffer)", "pfd": "the PFD", "bias": "the bias mirror",
              "lpf": "the loop filter with R1's switches and decoder"}
LOGIC_BENCHES = {"divider_tb": "logic", "divider_reset": "logic", "divider_flow": "flow"}
UNITS = {"us": "µs", "uA": "µA", "deg": "°", "%": "%", "ns": "ns", "ps": "ps", "MHz": "MHz",
         "mW": "mW", "dBc": "dBc", "": ""}
COLOURS = {"tt": "#1f4e9c", "ss": "#2a9d3a", "ff": "#c0392b"}
STYLES = {-40: "--", 27: "-", 125: ":"}
FIGSIZE, DPI = (9, 5), 100
SPUR_VIEW_DB = 100                  # the spur plot shows down to this far below the limit

# Ports of `heipl` (circuits/heipl.spice), what they do; the generator stops if the subcircuit's
# port list and these names differ. Levels and ranges are filled in from the inputs.
PINS = {
    "vdd": ("supply", "{vdd_range}", "supply of every block"),
    "vss": ("ground", "0 V", "ground"),
    "ibias": ("current input", "{ibias} sourced into the pin",
              "bias reference; the pump unit and the V2I offset are mirrored from it"),
    "ref": ("input", "CMOS, vss to vdd", "reference clock, {fref_range}; rising edges are compared"),
    "en": ("input", "static CMOS", "high runs the macro; low discharges vctrl and the filter, "
           "holds the PFD and the divider in reset and stops the ring. Hold en low while vdd rises "
           "and until vdd and ibias have settled: only en low sets the divider's token. The lock "
           "time counts from en rising after that (the settling time is not characterised); with "
           "en raised together with the supply, the macro locks later than 3 µs (review D-1)"),
    "n[3:0]": ("input", "static CMOS", "divide ratio N = {n_min} … {n_max} (clk_out = N × ref); "
               "n < {n_min} acts as {n_min}, n > {n_max} as {n_max}; sampled at the divider's "
               "terminal count, so it may change every output cycle without a glitch"),
    "icp[2:0]": ("input", "static CMOS", "pump current: code k = {unit} × k for k = 1 … 7, "
                 "code 0 = {code0}; code {main_code} = {main_icp} is the loop's design point; the "
                 "filter's R1 follows the code in four steps"),
    "clk_out": ("output", "CMOS, rail to rail", "{fout} output clock; drives {cload}"),
}
N_RANGE = (4, 8)                    # the divider's clamp (rtl/divider.sv)
# R1's level at each code at tt, with its switch (circuits/lpf.spice's comment beside R1)
R1_LEVELS_KOHM = {1: "19.17", 2: "10.73", 3: "10.73", 4: "8.24", 5: "8.24", 6: "6.06", 7: "6.06",
                  0: "6.06"}
ICP_UNIT_UA = 10                    # pump unit current; code 0 turns on all 8 units (circuits/cp.spice)

# The LC comparison (Section 7). Figures quoted from the published work, Section IV-A:
PUBLISHED = {
    "title": "A 70–78-GHz Integrated CMOS Frequency Synthesizer for W-Band Satellite "
             "Communications",
    "venue": "IEEE Transactions on Microwave Theory and Techniques, December 2011",
    "band_ghz": (70, 78),           # the VCO's required band
    "tuning_pct": 6.7,              # ± tuning range reached with its 3-bit switched-capacitor bank
    "bank_bits": 3,
    "varactor_ratio": 1.8,          # C_MAX / C_MIN of its accumulation-mode MOS varactors
    "cp_ua": (100, 800),            # its pump current range, 3-bit control (Section IV-D)
    "cp_opamps": 3,                 # op-amps matching its differential pump (Section IV-D)
}
# Assumptions of the inductor estimate (stated in the text): a square spiral on the top metal
LC_TANK_PF = (1.0, 2.0, 5.0)        # plausible tank capacitances at 300 MHz
SPIRAL_W_UM, SPIRAL_S_UM = 5.0, 2.0 # trace width and spacing
MACRO_BUDGET_MM2 = 0.06             # the plan's area budget for the whole macro (HEIPL architecture)


class DatasheetError(RuntimeError):
    """An input is missing or inconsistent: the datasheet is not written."""


# ---------------------------------------------------------------------------------------------
# formatting
# ---------------------------------------------------------------------------------------------

def num(x: float, sig: int = 4) -> str:
    """A figure: x to `sig` significant digits, thousands separated, − for minus."""
    if x is None or not math.isfinite(x):
        return "—"
    if x == 0:
        return "0"
    d = max(0, sig - 1 - int(math.floor(math.log10(abs(x)))))
    return ("−" if x < 0 else "") + f"{abs(x):,.{d}f}"


def shown(text: str, sig: int = 4) -> str:
    """A figure as a bench printed it, cut to `sig` significant digits (never padded)."""
    mant = re.sub(r"[eE].*$", "", text.strip().lstrip("+-"))
    digits = mant.replace(".", "").lstrip("0")
    return num(float(text), max(1, min(sig, len(digits))))


def lim(x: float) -> str:
    """A set value (a limit, a condition) as written: its shortest form, − for minus."""
    return ("−" if x < 0 else "") + f"{abs(x):g}"


def unit(u: str) -> str:
    return UNITS.get(u, u)


def qty(x: float, u: str, sig: int = 4) -> str:
    uu = unit(u)
    if uu == "°":
        return f"{num(x, sig)}°"
    return f"{num(x, sig)} {uu}".rstrip()


def limit_text(row: dict) -> str:
    u = unit(row.get("unit", ""))
    sp = "" if u in ("°", "") else " "
    if "min" in row and "max" in row:
        return f"{lim(row['min'])} … {lim(row['max'])}{sp}{u}"
    if "min" in row:
        return f"≥ {lim(row['min'])}{sp}{u}"
    return f"≤ {lim(row['max'])}{sp}{u}"


def where_text(where: str) -> str:
    m = re.match(r"(\S+) temp=(\S+)$", where)
    if m:
        return f"{m.group(1)}, {lim(float(m.group(2)))} °C"
    m = re.match(r"(\S+) sample (\d+)$", where)
    if m:
        return f"{m.group(1)}, sample {m.group(2)}"
    return where


def first_sentence(text: str) -> str:
    parts = re.split(r"(?<=[.!?])\s+(?=[A-Z])", text.strip(), maxsplit=1)
    s = parts[0]
    return s if s.endswith((".", "!", "?")) else s + "."


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


# ---------------------------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------------------------

class Run:
    """The finished signoff run and what the datasheet reads from it."""

    def __init__(self, path: Path):
        self.path = path
        self.spec = path / "spec"
        self.report_path = path / "report.json"
        self.leaf_paths = {leaf: path.parent / leaf for leaf in LEAVES}
        self.root = path.parents[2] if len(path.parents) >= 3 else path
        self.origin = ""                # what made the run (--origin), if given

    def load(self) -> None:
        self.report = json.loads(self.report_path.read_text())
        self.leaf_reports = {leaf: json.loads((p / "report.json").read_text())
                             for leaf, p in self.leaf_paths.items()}
        self.values: dict[str, list[tuple[str, float, str]]] = {}
        self.texts: dict[tuple[str, str], str] = {}      # (row, where) -> the value as printed
        with open(self.spec / "values.csv", newline="") as fh:
            for r in csv.DictReader(fh):
                self.values.setdefault(r["row"], []).append(
                    (r["where"], float(r["value"]), r["unit"]))
                self.texts[(r["row"], r["where"])] = r["value"]

    def shown(self, row: str, where: str) -> str:
        return shown(self.texts[(row, where)])

    def date(self, report: Path | None = None) -> str:
        """The run's date: signoff's report.json holds none, so its file's modification time."""
        t = (report or self.report_path).stat().st_mtime
        return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime(
            "%Y-%m-%d %H:%M UTC")

    def caption(self, what: str) -> str:
        return f"signoff run of signoff/heipl.toml ({self.date()}), {what}"


def read_rows() -> list[dict]:
    """Rows of the locked limits, then the project's own rows (project = True)."""
    out = []
    for path, project in ((kit.LIMITS, False), (ROOT / "signoff" / "heipl.toml", True)):
        with open(path, "rb") as fh:
            for r in tomllib.load(fh).get("spec", []):
                out.append(dict(r, project=project))
    return out


def read_pending() -> dict[str, str]:
    out = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out[key] = reason.strip()
    return out


def figures_of(text: str) -> dict[str, str]:
    """`name = number` lines of a bench's log: the numbers as printed."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                     line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def read_csv_columns(path: Path, header: list[str]) -> dict[str, np.ndarray]:
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or [h.strip() for h in rows[0]] != header:
        raise DatasheetError(f"{path}: its header is not '{','.join(header)}'")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:] if r], dtype=float)
    except ValueError as e:
        raise DatasheetError(f"{path}: {e}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header) \
            or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: fewer than two finite rows of {len(header)} columns")
    return {h: data[:, i] for i, h in enumerate(header)}


def required(run: Run, corners: list[str]) -> list[tuple[Path, str]]:
    """Every file the datasheet reads, with what it is for."""
    s = run.spec
    need = [(run.report_path, "the signoff run's report"),
            (s / "values.csv", "the signoff run's values (Section 4)"),
            *[(p / "report.json", f"the run of signoff/{leaf}.toml (the drawn leaf's area)")
              for leaf, p in run.leaf_paths.items()],
            *[(ROOT / "docs" / f"{leaf}-layout.png", f"the {leaf} layout picture (make layout-plot)")
              for leaf in LEAVES],
            (run.modes_path, "the record of make modes (lock time per code and ratio)"),
            (s / "lock" / MAIN / "lock.raw", "the lock transient (Figure 2)"),
            (s / "lock" / MAIN / "command.log", "the lock bench's figures"),
            (s / "lock" / MAIN / "model.csv", "the real-number model's transient (Figure 2)"),
            (s / "divider_flow" / MAIN / "command.log", "the divider's power (Section 5)"),
            (ROOT / "README.md", "the description and block diagram"),
            (ROOT / "circuits" / "heipl.spice", "the top cell's ports"),
            (ROOT / "signoff" / "pending", "the open list"),
            (kit.PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech",
             "the top metal's sheet resistance (Section 7)")]
    for c in corners:
        for f in ("kvco.sp", "kvco.raw", "kvco_fine.sp", "kvco_fine.raw", "cells.spice",
                  "command.log", *[f"ac_c{k}.txt" for k in loopbench.CODES],
                  *[f"icp_c{k}.raw" for k in loopbench.CODES]):
            need.append((s / "loop" / c / f, "the loop bench's runs (Figure 5)"))
        for f in ("run.sp", "cells.spice"):
            need.append((s / "cp" / c / f, "the extracted pump (Figure 3)"))
            need.append((s / "pfd_cp" / c / f, "the PFD and the extracted pump (Figure 4)"))
        need.append((s / "spur" / c / "spectrum.csv", "the spur bench's spectrum (Figure 6)"))
        for t in dr.VCO_TEMPS:
            need.append((s / "vco" / f"{c}_temp_{t}" / "cells.spice", "the VCO's cells (Figure 1)"))
    return need


def check_inputs(run: Run, corners: list[str]) -> None:
    missing = [(p, why) for p, why in required(run, corners) if not p.exists()]
    if missing:
        lines = "\n".join(f"  {p}: {why}" for p, why in missing)
        raise DatasheetError(f"{len(missing)} input(s) missing:\n{lines}")


# ---------------------------------------------------------------------------------------------
# Section 4: the rows
# ---------------------------------------------------------------------------------------------

def row_status(run: Run, row: dict) -> str:
    """signoff's verdict on a row: 'pass', 'fail' or 'missed'/'met' for stretch rows."""
    for it in run.report["checks"]["spec"]["items"]:
        if it["name"] == row["name"]:
            return it["status"]
    for note in run.report["checks"]["spec"]["notes"]:
        m = re.match(rf"stretch row {re.escape(row['name'])}, (met|missed)\b", note)
        if m:
            return "pass" if m.group(1) == "met" else "fail"
    raise DatasheetError(f"report.json holds no verdict on row {row['name']}")


def extracted(folder: Path) -> bool | None:
    """Whether every cell in a bench folder's cells file is extracted (None: no cells file)."""
    p = folder / "cells.spice"
    if not p.exists():
        return None
    heads = re.findall(r"^\* (\w+)(, extracted\b)?", p.read_text(), re.M)
    cells = [(name, ext) for name, ext in heads if name in LEAVES]
    return bool(cells) and all(ext for _, ext in cells)


def row_source(run: Run, row: dict) -> str:
    bench = row["figure"].split(".")[0]
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    folders = sorted((run.spec / bench).glob("*/")) if (run.spec / bench).is_dir() else []
    ext = [extracted(f) for f in folders]
    ext = [e for e in ext if e is not None]
    if row["name"] in MODEL_ROWS:
        return "model"
    if not ext:
        raise DatasheetError(f"row {row['name']}: {run.spec / bench}/*/cells.spice is missing")
    return "extracted" if all(ext) else "schematic"


def results_section(run: Run, rows: list[dict], pending: dict[str, str], corners: list[str]
                    ) -> tuple[list[str], list[str]]:
    """The results table and the open items below it."""
    figs = run.report["figures"]
    body, opened = [], []
    for row in rows:
        name = row["name"]
        vals = run.values.get(name, [])
        status = row_status(run, row)
        key = f"heipl:spec:{name}"
        worst_txt, where, spread = "—", "—", "—"
        if vals:
            worst = figs.get(f"spec.{name}")
            if worst is None:
                raise DatasheetError(f"values.csv has row {name} but report.json no figure for it")
            hit = [w for w, v, _ in vals if math.isclose(v, worst, rel_tol=1e-9, abs_tol=1e-12)]
            if not hit:
                raise DatasheetError(f"row {name}: the report's worst value {worst} is not in "
                                     "values.csv")
            u = unit(row.get("unit", ""))
            worst_txt = run.shown(name, hit[0]) + ("" if u in ("", "°") else " ") + u
            where = where_text(hit[0])
            by_where = {w: v for w, v, _ in vals}
            if set(by_where) == set(corners) and len(corners) > 1:
                spread = " / ".join(run.shown(name, c) for c in corners)
            elif len(vals) > 1:
                lo = min(by_where, key=by_where.get)
                hi = max(by_where, key=by_where.get)
                spread = f"{len(vals)} values, {run.shown(name, lo)} … {run.shown(name, hi)}"
            else:
                spread = "(one corner)"
        if status == "pass":
            st = "met"
            if key in pending:
                print(f"datasheet: note: row {name} is met but still on the open list")
        else:
            measured = "unmet" if vals else "not measured"
            st = f"open: {measured}" if key in pending else f"**{measured}**"
            if key in pending:
                opened.append(f"- **{name}** ({measured}): {first_sentence(pending[key])}")
        if row.get("stretch"):
            st += " (stretch)"
        label = name + (" *(project)*" if row["project"] else "")
        body.append([label, limit_text(row), worst_txt, where, spread, st,
                     row_source(run, row)])
    others = [f"- **{k}**: {first_sentence(v)}" for k, v in pending.items()
              if not k.startswith("heipl:spec:")]
    out = table(["row", "limit", "worst", "where", f"{' / '.join(corners)}", "status", "source"],
                body)
    return out, opened + others


# ---------------------------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------------------------

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                         "axes.spines.top": False, "axes.spines.right": False})
    return plt


def save(fig, path: Path) -> None:
    """900 x 500 px; reduced to a 64-colour palette, which keeps a plot to a few tens of kB."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB")
    img.quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(
        path, optimize=True)


def proc_of(corner: str) -> str:
    return corner.split("_")[0]


def plot_vco(curves: dict, cdefs: dict, lim_lo: float, lim_hi: float, path: Path) -> None:
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for (c, t), (v, f) in curves.items():
        ax.plot(v, f / 1e6, STYLES[t], color=COLOURS[proc_of(c)], lw=1.4,
                label=f"{c}, {lim(t)} °C")
    ax.axhline(lim_lo, color="0.3", lw=0.8)
    ax.axhline(lim_hi, color="0.3", lw=0.8)
    ax.text(0.02, lim_lo, f" {lim(lim_lo)} MHz at {lim(WINDOW_EDGE)} V (at most)", va="bottom",
            fontsize=8, transform=ax.get_yaxis_transform())
    ax.text(0.02, lim_hi, f" {lim(lim_hi)} MHz at VDD − {lim(WINDOW_EDGE)} V (at least)",
            va="bottom", fontsize=8, transform=ax.get_yaxis_transform())
    ax.axvline(WINDOW_EDGE, color="0.3", lw=0.8, ls="-.")
    for c, d in cdefs.items():
        ax.axvline(d["vdd"] - WINDOW_EDGE, color=COLOURS[proc_of(c)], lw=0.8, ls="-.")
    ax.set_xlabel("vctrl (V); window edges dash-dotted: 0.5 V and VDD − 0.5 V of each corner")
    ax.set_ylabel("f(clk_out) (MHz)")
    ax.set_title("VCO tuning: the vco leaf (V2I, ring, buffer) into 200 fF, extracted")
    ax.legend(ncol=3, fontsize=7, loc="upper left", bbox_to_anchor=(0.0, 0.93))
    fig.tight_layout()
    save(fig, path)


def plot_lock(t, vctrl, cyc_t, cyc_f, model, lock_us, f_target, path: Path) -> None:
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    a1.plot(t * 1e6, vctrl, color=COLOURS["tt"], lw=0.6, label="vctrl, transistors")
    a1.plot(model["t_s"] * 1e6, model["vctrl_v"], color="#e67e22", lw=1.0, ls="--",
            label="vctrl, real-number model")
    a1.set_ylabel("vctrl (V)")
    a1.legend(fontsize=8, loc="lower right")
    a2.plot(cyc_t * 1e6, cyc_f / 1e6, ".", ms=3, color=COLOURS["tt"],
            label="f(clk_out) per fb cycle, transistors")
    a2.plot(model["t_s"] * 1e6, model["f_mhz"], color="#e67e22", lw=1.0, ls="--",
            label="f, real-number model")
    a2.axhspan(f_target * (1 - lockdetect.FREQ_TOL) / 1e6, f_target * (1 + lockdetect.FREQ_TOL) / 1e6,
               color="0.6", alpha=0.4, lw=0, label=f"±{lim(lockdetect.FREQ_TOL * 100)} %")
    for a in (a1, a2):
        a.axvline(lock_us + lockbench.T_EN * 1e6, color="0.2", lw=0.8, ls=":")
    a2.text(lock_us + lockbench.T_EN * 1e6, a2.get_ylim()[0], f" lock {num(lock_us, 3)} µs after en",
            fontsize=8, va="bottom")
    a2.set_ylabel("f (MHz)")
    a2.set_xlabel("time (µs); en rises at " + lim(lockbench.T_EN * 1e6) + " µs")
    a2.legend(fontsize=8, loc="lower right")
    a1.set_title(f"Lock at {MAIN}: N = {round(f_target / LOCK_F_REF)}, pump code {lockbench.CODE}")
    fig.tight_layout()
    save(fig, path)


def plot_cp(data: dict, path: Path) -> None:
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=FIGSIZE)
    for c, d in data.items():
        col = COLOURS[proc_of(c)]
        a1.plot(d["v"], d["iup"] * 1e6, "-", color=col, lw=1.3, label=f"Iup, {c}")
        a1.plot(d["v"], d["idn"] * 1e6, "--", color=col, lw=1.3, label=f"Idn, {c}")
        a2.plot(d["v"], d["mismatch"], "-", color=col, lw=1.3, label=c)
    a1.set_xlabel("vctrl (V)")
    a1.set_ylabel("current (µA)")
    a1.set_title(f"up and down currents, code {lockbench.CODE}")
    a1.legend(fontsize=7, ncol=1)
    a2.set_xlabel("vctrl (V)")
    a2.set_ylabel("|Iup − Idn| / mean (%)")
    a2.set_title("mismatch")
    a2.set_ylim(bottom=0)
    a2.legend(fontsize=8)
    fig.suptitle("Charge pump, extracted, across 0.5 V … VDD − 0.5 V", fontsize=10)
    fig.tight_layout()
    save(fig, path)


def plot_pfd(data: dict, icp_nom_ua: float, path: Path) -> None:
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=FIGSIZE)
    span = max(abs(x).max() for x, _ in data.values())
    for c, (x, q) in data.items():
        col = COLOURS[proc_of(c)]
        a1.plot(x * 1e9, q * 1e15, "o-", color=col, lw=1.2, ms=4, label=c)
        a2.plot(x * 1e9, (q - icp_nom_ua * 1e-6 * x) * 1e15, "o-", color=col, lw=1.2, ms=4,
                label=c)
    xs = np.array([-span, span])
    a1.plot(xs * 1e9, icp_nom_ua * 1e-6 * xs * 1e15, color="0.5", lw=0.8, ls="--",
            label=f"{lim(icp_nom_ua)} µA × offset")
    a2.axhline(0, color="0.5", lw=0.8, ls="--")
    for a in (a1, a2):
        a.set_xlabel("phase offset t_fb − t_ref (ns)")
    a1.set_ylabel("net charge into vctrl per reference cycle (fC)")
    a1.set_title("transfer")
    a2.set_ylabel(f"charge − {lim(icp_nom_ua)} µA × offset (fC)")
    a2.set_title(f"departure from {lim(icp_nom_ua)} µA × offset")
    a1.legend(fontsize=8)
    a2.legend(fontsize=8)
    fig.suptitle(f"PFD driving the extracted pump, code {lockbench.CODE}, vctrl held at VDD/2, "
                 f"{lim(LOCK_F_REF / 1e6)} MHz reference", fontsize=10)
    fig.tight_layout()
    save(fig, path)


def plot_loop(loops: dict, path: Path) -> None:
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    for c, L in loops.items():
        col = COLOURS[proc_of(c)]
        f, tg = L["f"], L["t"]
        ph = np.degrees(np.unwrap(np.angle(tg)))
        if ph[0] > 0:
            ph -= 360
        a1.semilogx(f, 20 * np.log10(np.abs(tg)), color=col, lw=1.3, label=c)
        a2.semilogx(f, ph, color=col, lw=1.3,
                    label=f"{c}: PM {num(L['pm'], 3)}° at {num(L['fc'] / 1e6, 3)} MHz")
        a1.plot([L["fc"]], [0], "o", color=col, ms=4)
        a2.plot([L["fc"]], [L["pm"] - 180], "o", color=col, ms=4)
    a1.axhline(0, color="0.3", lw=0.8)
    a2.axhline(-180, color="0.3", lw=0.8)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("angle T (°)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_ylim(-60, 100)
    a2.set_ylim(-270, -90)
    a1.legend(fontsize=8)
    a2.legend(fontsize=8, loc="lower left")
    a1.set_title(f"Open-loop gain T(f), N = {loopbench.N_DIV}, code {lockbench.CODE}")
    fig.tight_layout()
    save(fig, path)


def plot_spur(spectra: dict, limit: float, f_ref: float, path: Path) -> None:
    plt = _plt()
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c, s in spectra.items():
        ax.plot(s["f_offset_hz"] / 1e6, s["dbc"], color=COLOURS[proc_of(c)], lw=0.9, label=c)
    ax.axhline(limit, color="0.2", lw=0.8, ls="--", label=f"limit {lim(limit)} dBc")
    floor = min(float(np.min(s["dbc"])) for s in spectra.values())
    ax.set_ylim(max(floor, limit - SPUR_VIEW_DB) - 5, 5)
    for sgn in (-1, 1):
        ax.axvline(sgn * f_ref / 1e6, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("offset from the carrier (MHz); reference offsets dotted")
    ax.set_ylabel("dBc")
    ax.set_title("Output spectrum on the real-number model")
    ax.legend(fontsize=8)
    fig.tight_layout()
    save(fig, path)


# ---------------------------------------------------------------------------------------------
# Section 7: the inductor estimate
# ---------------------------------------------------------------------------------------------

def met5_sheet_ohm() -> float:
    """The top metal's sheet resistance from the kit's Magic technology file (mOhm/sq there)."""
    tech = kit.PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    m = re.search(r"^\s*resist\s+\(allm5\)/metal5\s+([0-9.]+)", tech.read_text(errors="replace"),
                  re.M)
    if not m:
        raise DatasheetError(f"{tech}: no 'resist (allm5)/metal5' line")
    return float(m.group(1)) / 1000


def spiral(l_target: float, w: float, s: float) -> dict:
    """Smallest square spiral (outer side, turns) whose inductance reaches l_target (H), by the
    modified Wheeler formula (Mohan et al., 1999): L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho)."""
    mu0 = 4e-7 * math.pi
    for dout_um in range(20, 5000):
        dout = dout_um * 1e-6
        best = None
        for n in range(1, 400):
            din = dout - 2 * n * w - 2 * (n - 1) * s
            if din <= 0:
                break
            davg, rho = (dout + din) / 2, (dout - din) / (dout + din)
            lval = 2.34 * mu0 * n * n * davg / (1 + 2.75 * rho)
            if best is None or lval > best[0]:
                best = (lval, n, din, davg)
        if best and best[0] >= l_target:
            lval, n, din, davg = best
            return {"dout": dout, "n": n, "din": din, "length": 4 * n * davg, "l": lval}
    raise DatasheetError(f"spiral: no square spiral up to 5 mm reaches {l_target * 1e9:.0f} nH")


# ---------------------------------------------------------------------------------------------
# the document
# ---------------------------------------------------------------------------------------------

def readme_parts() -> tuple[str, str]:
    """The README's description (the paragraph under its title) and its block diagram."""
    text = (ROOT / "README.md").read_text()
    m = re.search(r"^# [^\n]*\n\n(.*?)\n\n```\n(.*?)\n```", text, re.S | re.M)
    if not m:
        raise DatasheetError("README.md: no description paragraph and block diagram under its title")
    return " ".join(m.group(1).split()), m.group(2)


def top_ports() -> list[str]:
    text = (ROOT / "circuits" / "heipl.spice").read_text()
    m = re.search(r"^\.subckt\s+heipl\s+(.*)$", text, re.M)
    if not m:
        raise DatasheetError("circuits/heipl.spice: no .subckt heipl line")
    ports = m.group(1).split()
    grouped = []
    for p in ports:
        b = re.match(r"([a-z_]+)(\d+)$", p)
        name = f"{b.group(1)}[" if b and p not in ("vdd", "vss") else p
        if b and grouped and grouped[-1].startswith(name):
            continue
        grouped.append(name)
    out = []
    for g in grouped:
        if g.endswith("["):
            bits = sorted(int(re.match(r"[a-z_]+(\d+)$", p).group(1)) for p in ports
                          if re.match(rf"{g[:-1]}\d+$", p))
            out.append(f"{g}{bits[-1]}:{bits[0]}]")
        else:
            out.append(g)
    return out


def bench_constants(vdd: float) -> dict[str, str]:
    """The bench's bias current and load, read from the lock bench's own deck."""
    deck = lockbench.deck("h", "n", vdd, 6, 50e6, 1e-6)
    ib = re.search(r"^ibias vdd ibias (\S+)$", deck, re.M)
    cl = re.search(r"^cload clk_out 0 (\S+)$", deck, re.M)
    if not (ib and cl):
        raise DatasheetError("the lock bench's deck has no 'ibias vdd ibias' or 'cload clk_out' line")

    def si(s: str, u: str) -> str:
        m = re.match(r"([0-9.]+)([a-z]?)$", s)
        return f"{m.group(1)} {({'u': 'µ', 'f': 'f', 'p': 'p', 'n': 'n'}).get(m.group(2), '')}{u}"
    return {"ibias": si(ib.group(1), "A"), "cload": si(cl.group(1), "F")}


def build(run: Run, out: Path, workdir: Path, rerun: bool) -> None:
    started = time.monotonic()
    cdefs = kit.corners()
    corners = list(cdefs)
    check_inputs(run, corners)
    run.load()
    rows = read_rows()
    pending = read_pending()
    rowmap = {r["name"]: r for r in rows}


    # ---- own runs ----
    jobs = []
    for c in corners:
        jobs.append(dr.pfd_cp_job(c, run.spec / "pfd_cp" / c))
    for c in corners:
        for t in dr.VCO_TEMPS:
            jobs.append(dr.vco_job(cdefs[c], t, run.spec / "vco" / f"{c}_temp_{t}" / "cells.spice"))
    for c in corners:
        jobs.append(dr.cp_job(c, run.spec / "cp" / c))
    print(f"datasheet: {len(jobs)} own ngspice runs in {workdir}, {dr.WORKERS} at a time", flush=True)
    folders = dr.run_all(jobs, workdir, rerun)

    stage = workdir / "out"                 # plots land here first: nothing reaches OUT on a failure
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir(parents=True)
    images = {}

    # ---- Figure 1: VCO tuning ----
    curves = {}
    for c in corners:
        for t in dr.VCO_TEMPS:
            curves[(c, t)] = dr.vco_measure(folders[f"vco/{c}_temp_{t}"], cdefs[c]["vdd"])
    lo_row, hi_row = rowmap["vco_low_end"], rowmap["vco_high_end"]
    images["vco"] = stage / "datasheet-vco.png"
    plot_vco(curves, cdefs, lo_row["max"], hi_row["min"], images["vco"])
    vco_tab, vco_dev, ranges, vlocks = [], 0.0, [], []
    sig_vals = {w: v for w, v, _ in run.values.get("vco_low_end", [])}
    sig_vals_hi = {w: v for w, v, _ in run.values.get("vco_high_end", [])}
    for (c, t), (v, f) in curves.items():
        vdd = cdefs[c]["vdd"]
        f05 = float(np.interp(WINDOW_EDGE, v, f))
        fhi = float(np.interp(vdd - WINDOW_EDGE, v, f))
        try:
            vl, kv = loopbench.lock_point(v, f)
        except loopbench.LoopError as e:
            raise DatasheetError(f"VCO tuning at {c}, {t} C: {e}") from None
        vlocks.append(vl)
        ranges.append((c, t, f05, fhi))
        w = f"{c} temp={t}"
        for sv, own in ((sig_vals.get(w), f05), (sig_vals_hi.get(w), fhi)):
            if sv is not None:
                vco_dev = max(vco_dev, abs(own / 1e6 - sv) / sv * 100)
        vco_tab.append([c, f"{lim(t)} °C", num(f[0] / 1e6), num(f05 / 1e6), num(fhi / 1e6),
                        num(f[-1] / 1e6), num(vl, 3), num(kv / 1e6, 3)])

    # ---- Figure 2: lock transient ----
    lock_dir = run.spec / "lock" / MAIN
    raw = spiceraw.read(lock_dir / "lock.raw")
    lock_figs = figures_of((lock_dir / "command.log").read_text())
    n_main = LOCK_N
    f_ref = LOCK_F_REF
    vdd_main = cdefs[MAIN]["vdd"]
    tt = raw["time"]
    edges = lockbench.edges(raw, vdd_main, f_ref)
    res = lockdetect.detect(edges["ref"], edges["fb"], edges["clk"], n_main, f_ref, lockbench.T_EN)
    if not res.locked:
        raise DatasheetError(f"{lock_dir}/lock.raw: the lock detector finds no lock")
    if "lock_time_us" in lock_figs and abs(res.lock_time * 1e6 - float(lock_figs["lock_time_us"])) > 0.01:
        raise DatasheetError(f"{lock_dir}: lock.raw gives lock at {res.lock_time * 1e6:.3f} us, "
                             f"the bench printed {lock_figs['lock_time_us']}")
    model = read_csv_columns(lock_dir / "model.csv", ["t_s", "vctrl_v", "f_mhz"])
    cyc = [(c.t_fb, c.f_out) for c in res.cycles if c.f_out > 0]
    images["lock"] = stage / "datasheet-lock.png"
    plot_lock(tt, raw["v(xdut.vctrl)"], np.array([c[0] for c in cyc]),
              np.array([c[1] for c in cyc]), model, res.lock_time * 1e6, lockbench.F_OUT,
              images["lock"])

    # ---- Figure 3: pump currents ----
    cpd = {}
    for c in corners:
        cpd[c] = dr.cp_measure(folders[f"cp/{c}"], cdefs[c]["vdd"])
    images["cp"] = stage / "datasheet-cp.png"
    plot_cp(cpd, images["cp"])

    # ---- Figure 4: PFD and pump transfer ----
    pfd = {c: dr.pfd_cp_measure(folders[f"pfd_cp/{c}"]) for c in corners}
    pfd_dev, pfd_common = 0.0, 0
    for c in corners:
        log = (run.spec / "pfd_cp" / c / "run.log").read_text(errors="replace") \
            if (run.spec / "pfd_cp" / c / "run.log").exists() else ""
        for m in re.finditer(r"^\d+\s+\S+\s+(\S+)\s+(\S+)\s*$", log, re.M):
            try:
                xo, qo = float(m.group(1)), float(m.group(2)) * 1e-15
            except ValueError:
                continue
            x, q = pfd[c]
            k = np.flatnonzero(np.isclose(x, xo, atol=1e-15))
            if k.size:
                pfd_dev = max(pfd_dev, abs(q[k[0]] - qo))
                pfd_common += 1
    images["pfd"] = stage / "datasheet-pfd-cp.png"
    icp_main_ua = ICP_UNIT_UA * lockbench.CODE
    plot_pfd(pfd, icp_main_ua, images["pfd"])

    # ---- Figure 5: loop gain; margin, crossover and lock time per code and ratio ----
    loops, pm_tab, ratio_tab, slew = {}, [], [], {}
    for c in corners:
        d = run.spec / "loop" / c
        printed = figures_of((d / "command.log").read_text())
        try:
            vl, kv, acs, icps = loopbench.read_runs(d, cdefs[c]["vdd"])
            cases = [(k, loopbench.N_DIV) for k in loopbench.CODES] + \
                [(k, n) for n, k in loopbench.RECOMMENDED.items() if n != loopbench.N_DIV]
            got = {}
            for k, n in cases:
                got[(k, n)] = loopbench.margin(acs[k], icps[k], kv, n)
            ac4 = acs[lockbench.CODE]
            h, _ = loopbench.v2i_transfer(ac4)
            tg = loopbench.loop_gain(ac4["frequency"], ac4["v(vctrl)"], h, icps[lockbench.CODE], kv)
        except (loopbench.LoopError, ValueError) as e:
            raise DatasheetError(f"loop bench files at {c}: {e}") from None
        # the recomputed margins must be the bench's own, to its printed digits
        for (k, n), (fcc, pmc) in got.items():
            tag = f"c{k}" if n == loopbench.N_DIV else f"n{n}_c{k}"
            if f"pm_{tag}_deg" not in printed:
                raise DatasheetError(f"{d}/command.log: no pm_{tag}_deg line")
            if abs(float(printed[f"pm_{tag}_deg"]) - pmc) > 0.01:
                raise DatasheetError(f"loop at {c}, N = {n}, code {k}: recomputed PM {pmc:.3f} "
                                     f"deg, the bench printed {printed[f'pm_{tag}_deg']}")
        fc, pm = got[(lockbench.CODE, loopbench.N_DIV)]
        for row, val in (("loop_phase_margin", pm),
                         ("loop_pm_modes", min(p for _, p in got.values()))):
            sig = {w: x for w, x, _ in run.values.get(row, [])}.get(c)
            if sig is None or abs(sig - val) > 0.01:
                raise DatasheetError(f"loop at {c}: recomputed {row} {val:.3f} deg, the run's "
                                     f"value is {sig}")
        loops[c] = {"f": ac4["frequency"], "t": tg, "fc": fc, "pm": pm}
        # code 1's slewing: the filter's capacitance (Z at the AC run's lowest frequency) charged
        # from 0 to V_lock by code 1's current
        f0, z0 = ac4["frequency"][0], ac4["v(vctrl)"][0]
        c_tot = -1 / (2 * math.pi * f0 * z0.imag)
        slew[c] = (c_tot, vl, icps[1], c_tot * vl / icps[1])
        for k in loopbench.CODES:
            fcc, pmc = got[(k, loopbench.N_DIV)]
            pm_tab.append((c, k, icps[k], fcc, pmc))
        for n, k in sorted(loopbench.RECOMMENDED.items()):
            fcc, pmc = got[(k, n)]
            ratio_tab.append((c, n, k, fcc, pmc))
    images["loop"] = stage / "datasheet-loop.png"
    plot_loop(loops, images["loop"])
    modes = json.loads(run.modes_path.read_text())
    mode_lock = {}
    for r in modes["results"]:
        mode_lock[(r["corner"], r["n"], r["code"])] = (r["figures"].get("lock_time_us"),
                                                      r["record_us"], "error" in r)
    for c in corners:                       # the main case from this signoff run
        mode_lock[(c, LOCK_N, lockbench.CODE)] = (
            {w: x for w, x, _ in run.values.get("lock_time", [])}.get(c), None, False)

    # ---- Figure 6: spur spectrum ----
    spectra = {c: read_csv_columns(run.spec / "spur" / c / "spectrum.csv", ["f_offset_hz", "dbc"])
               for c in corners}
    images["spur"] = stage / "datasheet-spur.png"
    plot_spur(spectra, rowmap["reference_spur"]["max"], f_ref, images["spur"])

    # ---- layout: every drawn leaf, its outline from the GDS its own run checked ----
    import gdstk
    leaf_tab = {}
    for leaf in LEAVES:
        lrep = run.leaf_reports[leaf]
        key = next((k for k in lrep["inputs"] if Path(k).name == f"{leaf}.gds"), None)
        if key is None:
            raise DatasheetError(f"the {leaf} run's report.json lists no {leaf}.gds")
        path = run.root / key
        if not path.exists():
            raise DatasheetError(f"{path} is missing (the drawn {leaf}'s GDS)")
        cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
        if leaf not in cells:
            raise DatasheetError(f"{path}: no cell {leaf}")
        (x0, y0), (x1, y1) = cells[leaf].bounding_box()
        area = lrep["figures"].get(f"{leaf}.area_um2")
        if area is None:
            raise DatasheetError(f"the {leaf} run's report.json holds no {leaf}.area_um2")
        # gdstk stamps each write with the time, so the file's hash changes on every `make
        # layout`; the cell's outline must still be the one its run measured
        if abs((x1 - x0) * (y1 - y0) - area) > 1e-3 * area:
            raise DatasheetError(f"{path}: cell {leaf} is {x1 - x0:.2f} x {y1 - y0:.2f} um, not "
                                 f"the {area:.0f} um2 its run measured: redrawn since that run?")
        leaf_tab[leaf] = dict(w=x1 - x0, h=y1 - y0, area=area,
                              wire=lrep["figures"].get(f"{leaf}.wiring_fF"), verdict=lrep["verdict"],
                              checks={k: lrep["checks"].get(k, {}).get("status", "—")
                                      for k in ("drc", "lvs", "pex")},
                              date=run.date(run.leaf_paths[leaf] / "report.json"))
    cp_w, cp_h, cp_area = leaf_tab["cp"]["w"], leaf_tab["cp"]["h"], leaf_tab["cp"]["area"]
    cp_wire = leaf_tab["cp"]["wire"]

    # ---- divider power ----
    div_log = run.spec / "divider_flow" / MAIN / "command.log"
    div_figs = figures_of(div_log.read_text())
    if "power_mw" not in div_figs:
        raise DatasheetError(f"{div_log}: no 'power_mw = number' line")
    p_analog = {w: v for w, v, _ in run.values.get("power", [])}.get(MAIN)
    if p_analog is None:
        raise DatasheetError(f"values.csv has no power row at {MAIN}")


    v = {"curves": curves, "vco_tab": vco_tab, "vco_dev": vco_dev, "ranges": ranges,
         "vlocks": vlocks, "lock_figs": lock_figs, "cpd": cpd, "pfd_dev": pfd_dev, "pfd_common": pfd_common,
         "pm_tab": pm_tab, "ratio_tab": ratio_tab, "slew": slew, "modes": modes,
         "mode_lock": mode_lock, "leaf_tab": leaf_tab, "cp_w": cp_w, "cp_h": cp_h, "cp_area": cp_area, "cp_wire": cp_wire,
         "p_analog": p_analog, "div_figs": div_figs, "met5": met5_sheet_ohm(),
         "n_jobs": len(jobs),
         "own_date": datetime.datetime.fromtimestamp(       # the latest run's end (reused or not)
             max((f / "stamp").stat().st_mtime for f in folders.values()),
             datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
         "workdir_name": str(workdir.relative_to(ROOT)) if workdir.is_relative_to(ROOT)
         else str(workdir)}
    text = document(run, rows, pending, corners, cdefs, rowmap, images, v)
    (stage / "datasheet.md").write_text(text)
    out.mkdir(parents=True, exist_ok=True)
    for p in list(images.values()) + [stage / "datasheet.md"]:
        shutil.copy(p, out / p.name)
    for leaf in LEAVES:                     # the layout pictures beside it when OUT is not docs/
        if not (out / f"{leaf}-layout.png").exists():
            shutil.copy(ROOT / "docs" / f"{leaf}-layout.png", out / f"{leaf}-layout.png")
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(images)} plots "
          f"in {(time.monotonic() - started) / 60:.1f} min")
    for p in images.values():
        print(f"datasheet:   {p.name}: {(out / p.name).stat().st_size // 1024} kB")


def document(run: Run, rows, pending, corners, cdefs, rowmap, images, v) -> str:
    """The markdown; v holds the figures computed in build()."""
    date = run.date()
    desc, diagram = readme_parts()
    consts = bench_constants(cdefs[MAIN]["vdd"])
    vdds = [d["vdd"] for d in cdefs.values()]
    temps = [d["temp"] for d in cdefs.values()]
    n_min, n_max = N_RANGE
    f_out = lockbench.F_OUT
    fill = {"vdd_range": f"{lim(min(vdds))} … {lim(max(vdds))} V",
            "ibias": consts["ibias"], "cload": consts["cload"],
            "fref_range": f"{lim(f_out / n_max / 1e6)} … {lim(f_out / n_min / 1e6)} MHz",
            "n_min": n_min, "n_max": n_max, "unit": f"{ICP_UNIT_UA} µA",
            "code0": f"{8 * ICP_UNIT_UA} µA", "main_code": lockbench.CODE,
            "main_icp": f"{ICP_UNIT_UA * lockbench.CODE} µA", "fout": f"{lim(f_out / 1e6)} MHz"}
    ports = top_ports()
    if sorted(ports) != sorted(PINS):
        raise DatasheetError(f"the top cell's ports {ports} differ from the pins this "
                             f"generator describes {list(PINS)}")
    fig_no = {k: i + 1 for i, k in enumerate(["vco", "lock", "cp", "pfd", "loop", "spur", "layout"])}
    L = []
    add = L.append
    add("# HEIPL datasheet: 300 MHz integer-N charge-pump PLL hard macro, SKY130")
    add("")
    origin = f", made by {run.origin}" if run.origin else ""
    leaves = ", ".join(f"{leaf}.toml (**{x['verdict']}**)" for leaf, x in v["leaf_tab"].items())
    add(f"Generated by `make datasheet` (`python3 -m heipl.datasheet`) from the signoff run of "
        f"signoff/heipl.toml dated {date}{origin} (verdict **{run.report['verdict']}**), the runs "
        f"of the drawn leaves' configurations beside it (signoff/{leaves}), the record of "
        f"`make modes` ({v['modes']['state']}) and its own ngspice runs; do not edit, rerun it. "
        "signoff writes no date into its report: the dates are those of the reports' files.")
    add("")

    # 1
    add("## 1. Description")
    add("")
    add(desc)
    add("")
    add("```")
    add(diagram)
    add("```")
    add("")

    # 2
    add("## 2. Pins")
    add("")
    add("The top cell `heipl` has these ports (buses MSB first); control pins are static CMOS "
        "levels between vss and vdd, and every bias comes from `ibias`.")
    add("")
    add_rows = []
    for p in ports:
        d, lvl, fn = PINS[p]
        add_rows.append([f"`{p}`", d, lvl.format(**fill), fn.format(**fill)])
    L.extend(table(["pin", "direction", "level", "function"], add_rows))
    add("")
    add("The pump current set by `icp[2:0]` (nominal; the measured currents at every code are in "
        "Section 6.5), and the filter's R1 at each code (the level it is set to at tt, "
        "circuits/lpf.spice):")
    add("")
    codes = list(range(8))
    L.extend(table(["code"] + [str(c) for c in codes],
                   [["Icp (µA)"] + [str(ICP_UNIT_UA * (c if c else 8)) for c in codes],
                    ["R1 (kΩ)"] + [R1_LEVELS_KOHM[c] for c in codes]]))
    add("")

    # 3
    add("## 3. Operating conditions")
    add("")
    add("The macro is specified, and signed off, over these conditions:")
    add("")
    L.extend(table(["quantity", "range", "note"], [
        ["process", ", ".join(d["process"] for d in cdefs.values()),
         "the corners below; the skewed corners (fs, sf) are not covered, and at fs, 1.98 V, "
         "125 °C the loop does not lock (review D-1)"],
        ["supply vdd", f"{lim(min(vdds))} … {lim(max(vdds))} V", "the corners' supplies"],
        ["temperature", f"{lim(min(temps))} … {lim(max(temps))} °C",
         "the corners' temperatures; the VCO rows also run " +
         ", ".join(f"{lim(t)}" for t in dr.VCO_TEMPS) + " °C at every corner"],
        ["reference", fill["fref_range"], f"N = {n_min} … {n_max}; main case "
         f"{lim(f_out / LOCK_N / 1e6)} MHz, N = {LOCK_N}"],
        ["output", fill["fout"], "N × reference"],
        ["bias current", consts["ibias"], "sourced into `ibias` by the bench (or the chip)"],
        ["load on clk_out", consts["cload"], "the buffer's specified load"],
    ]))
    add("")
    add("The signoff run simulates three corners:")
    add("")
    L.extend(table(["corner", "process", "vdd", "temperature", "resistors / capacitors"],
                   [[c, d["process"], f"{lim(d['vdd'])} V", f"{lim(d['temp'])} °C",
                     f"{d.get('res', 'nom')} / {d.get('cap', 'nom')}"] for c, d in cdefs.items()]))
    add("")
    add("Every simulated figure in this datasheet is at these three corners (the VCO's at their "
        "three temperatures, above); at other crossings of supply and temperature some are worse: "
        "at fast process with low resistors and capacitors, 1.62 V and −40 °C the loop margin of "
        "the highest pump codes, code 0 first, falls below 50° (review D-1; Section 6.5 gives the "
        "margins at the three corners).")
    add("")

    # 4
    add("## 4. Results")
    add("")
    tab, opened = results_section(run, rows, pending, corners)
    add(f"Every row that signoff holds the design to, from the signoff run of {date}: its limit "
        "(the specification's locked limits; rows marked *(project)* are the project's own), the "
        "worst value over corners, temperatures or samples and where it occurs, the value at "
        "each corner, the status signoff gave it, and the netlist the figure comes from.")
    add("")
    L.extend(tab)
    add("")
    add("Sources: *extracted*: every block of the bench is simulated from its extracted netlist "
        "(Magic, capacitance only); *model*: a figure of the loop's linear model "
        "(loop_phase_margin and loop_pm_modes, from the loop bench's block runs on the extracted "
        "leaves) or of the real-number model (reference_spur: the pump's net charge per cycle, its "
        "mismatch and its leakage, not the shape of its current; Section 6.6); *logic* and *flow*: "
        "the divider's RTL bench and its OpenROAD flow.")
    add("")
    if opened:
        add("Open items, each with the first sentence of its reason on the open list "
            "(signoff/pending):")
        add("")
        L.extend(opened)
        add("")

    # 5
    add("## 5. Power")
    add("")
    p_an, p_div_txt = v["p_analog"], v["div_figs"]["power_mw"]
    p_div = float(p_div_txt)
    prow = rowmap["power"]
    add(f"Locked at {MAIN}, the macro draws {qty(p_an + p_div, 'mW')}: the analog blocks on "
        f"transistors and the divider from its flow. The power row (≤ {lim(prow['max'])} mW) "
        "holds the analog part, which the transistor run measures (d_cosim draws no supply "
        "current).")
    add("")
    L.extend(table(["part", "power", "run"], [
        [f"analog blocks ({', '.join(lockbench.CELLS)}) and the bench's bias current",
         f"{run.shown('power', MAIN)} mW", f"lock bench at {MAIN}, mean over the last {lockdetect.WINDOW} "
         f"reference cycles, every leaf extracted; {run.caption('bench lock')}"],
        ["divider (sky130_fd_sc_hd)", f"{shown(p_div_txt)} mW",
         f"divider_flow bench, its flow's power at {lim(f_out / 1e6)} MHz; {run.caption('bench divider_flow')}"],
        ["total", qty(p_an + p_div, "mW"), ""],
    ]))
    add("")

    # 6
    add("## 6. Characteristics")
    add("")
    add("### 6.1 VCO tuning")
    add("")
    lo_row, hi_row = rowmap["vco_low_end"], rowmap["vco_high_end"]
    add(f"![VCO tuning]({images['vco'].name})")
    add("")
    add(f"*Figure {fig_no['vco']}. Output frequency against the control voltage, the vco leaf "
        f"(V2I, ring and buffer) into {consts['cload']}, extracted, at each corner's process, supply and R/C corner and "
        f"at {', '.join(lim(t) for t in dr.VCO_TEMPS)} °C. make datasheet's own ngspice run, VCO "
        f"tuning ({len(v['curves'])} runs, one copy every {lim(dr.VCO_STEP)} V), on the cells of "
        f"the {run.caption('bench vco')}. The rows ask at most {lim(lo_row['max'])} MHz at "
        f"{lim(WINDOW_EDGE)} V and at least {lim(hi_row['min'])} MHz at VDD − "
        f"{lim(WINDOW_EDGE)} V.*")
    add("")
    add("The sweep's figures at each corner and temperature (V_lock and Kvco where the curve "
        f"crosses {lim(f_out / 1e6)} MHz, from a quadratic through the points around it):")
    add("")
    L.extend(table(["corner", "temperature", "f(0 V) MHz", f"f({lim(WINDOW_EDGE)} V) MHz",
                    f"f(VDD − {lim(WINDOW_EDGE)} V) MHz", "f(VDD) MHz", "V_lock (V)",
                    "Kvco (MHz/V)"], v["vco_tab"]))
    add("")
    add(f"At {lim(WINDOW_EDGE)} V and VDD − {lim(WINDOW_EDGE)} V the sweep differs from the "
        f"signoff run's vco rows by at most {num(v['vco_dev'], 2)} %: each copy here is settled "
        "(its V2I enabled from the start); the vco bench reads its copies from their third "
        "rising edge, each started from its operating point.")
    add("")

    add("### 6.2 Lock transient")
    add("")
    lf = v["lock_figs"]
    add(f"![lock transient]({images['lock'].name})")
    add("")
    add(f"*Figure {fig_no['lock']}. Lock from enable at {MAIN}, N = {LOCK_N}, {lim(f_out / LOCK_N / 1e6)} MHz "
        f"reference, pump code {lockbench.CODE}, whole circuit on transistors with every leaf "
        f"extracted: vctrl, and the output frequency counted over each feedback cycle; dashed, "
        f"the real-number model's vctrl and frequency. {run.caption(f'bench lock at {MAIN}')} "
        "(lock.raw and model.csv).*")
    add("")
    words = [("lock_time_us", "lock {} µs"), ("acquisition_us", "frequency acquired after {} µs"),
             ("match_us", "the pump's matching loop holding from {} µs"),
             ("spo_ps", "static phase offset {} ps"), ("power_mw", "power {} mW")]
    items = [w.format(shown(lf[k])) for k, w in words if k in lf]
    if "time_points" in lf:
        items.append(f"{num(float(lf['time_points']))} time points")
    ma = {w: t for (r, w), t in run.texts.items() if r == "model_agreement"}
    add(f"The same run's figures, from enable: {', '.join(items)}." +
        (f" The real-number model's lock time differs from the transistors' by "
         f"{shown(ma[MAIN])} % here (row model_agreement)." if MAIN in ma else ""))
    add("")

    add("### 6.3 Charge-pump currents")
    add("")
    add(f"![pump currents]({images['cp'].name})")
    add("")
    add(f"*Figure {fig_no['cp']}. Up and down currents and their mismatch at code "
        f"{lockbench.CODE}, output held at {dr.CP_POINTS} points from VDD − {lim(WINDOW_EDGE)} V "
        f"down to {lim(WINDOW_EDGE)} V (each held {lim(dr.CP_HOLD * 1e6)} µs), extracted pump. "
        "make datasheet's own ngspice run, pump currents, on the header and extracted cells of "
        f"the {run.caption('bench cp')}. As the cp bench measures it: Iup − Idn inside one pump "
        "with both switches on, Iup from a second pump with up only, Idn = Iup − (Iup − Idn); so "
        "a wander of the up-only pump shows in both currents and not in the mismatch.*")
    add("")
    cm = {w: val for w, val, _ in run.values.get("cp_mismatch", [])}
    add("Largest mismatch over the window at each corner, this run's finer grid against the cp "
        "row's:")
    add("")
    L.extend(table(["corner", "largest mismatch, this run", "cp_mismatch row",
                    f"mean current at VDD/2"],
                   [[c, qty(float(v['cpd'][c]['mismatch'].max()), '%'), qty(cm[c], '%') if c in cm else "—",
                     qty(float(np.interp(cdefs[c]['vdd'] / 2, v['cpd'][c]['v'][::-1],
                                         ((v['cpd'][c]['iup'] + v['cpd'][c]['idn']) / 2)[::-1])) * 1e6, 'uA')]
                    for c in corners]))
    add("")

    add("### 6.4 PFD and pump transfer")
    add("")
    add(f"![PFD and pump transfer]({images['pfd'].name})")
    add("")
    add(f"*Figure {fig_no['pfd']}. Net charge into vctrl per reference cycle against the phase "
        f"offset, {len(dr.PFD_OFFSETS_PS)} offsets from {lim(min(dr.PFD_OFFSETS_PS) / 1000)} to "
        f"{lim(max(dr.PFD_OFFSETS_PS) / 1000)} ns, the PFD driving the extracted pump at code "
        f"{lockbench.CODE}, output held at VDD/2, mean over reference cycles 3 to 5. make "
        "datasheet's own ngspice run, PFD and pump transfer, on the header and cells of the "
        f"{run.caption('bench pfd_cp')}.*")
    add("")
    g = {w: val for w, val, _ in run.values.get("pfd_cp_gain", [])}
    o = {w: val for w, val, _ in run.values.get("pfd_cp_offset", [])}
    add("The signoff run's figures of the same transfer (slope and zero crossing over ±300 ps)" +
        (f"; at the offsets both runs hold, this run's charge differs from the bench's by at most "
         f"{num(v['pfd_dev'] * 1e15, 2)} fC" if v["pfd_common"] else "") + ":")
    add("")
    L.extend(table(["corner", "pfd_cp_gain", "pfd_cp_offset"],
                   [[c, qty(g[c], 'uA') if c in g else "—", qty(o[c], 'ps') if c in o else "—"]
                    for c in corners]))
    add("")

    add("### 6.5 Loop gain and phase margin, per pump code and divide ratio")
    add("")
    add(f"![loop gain]({images['loop'].name})")
    add("")
    add(f"*Figure {fig_no['loop']}. Open-loop gain T(f) = (Icp / 2π) Z H (2π Kvco / s) / N "
        f"exp(−s T_ref / 2) at each corner, N = {loopbench.N_DIV}, code {lockbench.CODE}, recomputed "
        "with the loop bench's functions from its files (Kvco and V_lock from its fine VCO run, "
        "Z(s) and the V2I's transfer from its AC run, Icp from its pump run). "
        f"{run.caption('bench loop')}.*")
    add("")
    add("R1 follows the pump code, so each code has its own Z(s): the loop bench runs the AC deck "
        "and the pump deck (up only and down only, output at V_lock) at every code, on the "
        "extracted leaves, and the margins below are recomputed from those files and agree with "
        f"the bench's printed figures. {run.caption('bench loop')}. Lock time per code: "
        f"`make modes` at {MAIN} ({v['modes']['state']}, started {v['modes']['started']}; "
        f"docs/modes.md), and code {lockbench.CODE} from the signoff run's lock bench.")
    add("")
    ml = v["mode_lock"]

    def lock_txt(key):
        t, rec, err = ml.get(key, (None, None, False))
        if err:
            return "run failed"
        if t is None:
            return "not run" if key not in ml else f"no lock in {lim(rec)} µs"
        return qty(t, "us", 3)
    rows_c = []
    for k in loopbench.CODES:
        cells = [str(k)]
        for c in corners:
            ic, fcc, pmc = next((r[2], r[3], r[4]) for r in v["pm_tab"] if r[0] == c and r[1] == k)
            cells.append(f"{num(ic * 1e6, 3)} µA, {num(fcc / 1e6, 3)} MHz, {num(pmc, 3)}°")
        cells.append(lock_txt((MAIN, loopbench.N_DIV, k)))
        rows_c.append(cells)
    add(f"At N = {loopbench.N_DIV} (50 MHz reference): Icp, crossover and phase margin at each "
        f"corner, and the lock time at {MAIN}:")
    add("")
    L.extend(table(["code"] + [f"{c}: Icp, fc, PM" for c in corners] + [f"lock, {MAIN}"], rows_c))
    add("")
    rows_n = []
    for n, k in sorted(loopbench.RECOMMENDED.items()):
        cells = [str(n), f"{num(f_out / n / 1e6, 4)} MHz", str(k)]
        for c in corners:
            fcc, pmc = next((r[3], r[4]) for r in v["ratio_tab"] if r[0] == c and r[1] == n)
            cells.append(f"{num(fcc / 1e6, 3)} MHz, {num(pmc, 3)}°")
        cells.append(" / ".join(lock_txt((c, n, k)) for c in corners))
        rows_n.append(cells)
    add("Each divide ratio at its recommended code (HEIPL architecture, \"Loop design point and "
        "budgets\"): crossover and phase margin at each corner, and the lock time at "
        f"{' / '.join(corners)}:")
    add("")
    L.extend(table(["N", "reference", "code"] + [f"{c}: fc, PM" for c in corners] + ["lock"],
                   rows_n))
    add("")
    lp, lm = rowmap["loop_phase_margin"], rowmap["loop_pm_modes"]
    worst = min(v["pm_tab"] + [(c, k, None, fcc, pmc) for c, n, k, fcc, pmc in v["ratio_tab"]],
                key=lambda r: r[4])
    add(f"The row loop_phase_margin (≥ {lim(lp['min'])}°) holds code {lockbench.CODE} at N = "
        f"{loopbench.N_DIV}; the project's row loop_pm_modes (≥ {lim(lm['min'])}°) the lowest of "
        f"all these margins, {qty(worst[4], 'deg', 3)} at code {worst[1]}, {worst[0]}.")
    add("")
    sl = v["slew"]
    cmin = min(x[0] for x in sl.values())
    late = [(c, n, k, t) for (c, n, k), (t, _, err) in sorted(ml.items(), key=str)
            if not err and t is not None and t > LOCK_LIMIT_US]
    none = [(c, n, k) for (c, n, k), (t, _, err) in sorted(ml.items(), key=str) if not err and t is None]
    late_txt = ("In `make modes`, " + "; ".join(
        [f"N = {n}, code {k} at {c} locks after {qty(t, 'us', 3)}" for c, n, k, t in late] +
        [f"N = {n}, code {k} at {c} does not lock within its record" for c, n, k in none]) + "."
                if late or none else "Every pair of `make modes` locks within 3 µs.")
    add("Code 1 cannot lock within the specification's 3 µs: from enable its "
        f"{num(min(x[2] for x in sl.values()) * 1e6, 3)}–{num(max(x[2] for x in sl.values()) * 1e6, 3)} "
        f"µA charge the filter's {num(cmin * 1e12, 3)}–{num(max(x[0] for x in sl.values()) * 1e12, 3)} pF "
        f"(Z at the loop bench's lowest frequency) to V_lock in "
        f"{num(min(x[3] for x in sl.values()) * 1e6, 3)}–{num(max(x[3] for x in sl.values()) * 1e6, 3)} µs "
        f"over the corners, before its phase can settle. " + late_txt +
        " The lock time of every pair is in docs/modes.md.")
    add("")

    add("### 6.6 Reference spur")
    add("")
    add(f"![spur spectrum]({images['spur'].name})")
    add("")
    sp = {w: val for w, val, _ in run.values.get("reference_spur", [])}
    add(f"*Figure {fig_no['spur']}. Output spectrum relative to the carrier on the real-number "
        f"model at each corner (the row: {rowmap['reference_spur'].get('about', '')}). "
        f"{run.caption('bench spur')} (spectrum.csv).*")
    add("")
    if sp:
        add("The reference_spur row at the reference offset: " + ", ".join(
            f"{qty(sp[c], 'dBc', 3)} at {c}" for c in corners if c in sp)
            + f" (limit ≤ {lim(rowmap['reference_spur']['max'])} dBc). These are the row's model "
            "figures: the model carries the pump's net charge per cycle, its mismatch and its "
            "leakage, not the shape of the pump's current inside the reset pulse (charge "
            "injection, the skew of the up and down currents). That shape gives a higher spur on "
            "the transistors, which is not characterised (review B-2, open).")
        add("")

    add("### 6.7 Layout")
    add("")
    lt = v["leaf_tab"]
    total = sum(x["area"] for x in lt.values())
    add("Every leaf is drawn by its own short script (layout/NAME.py) and signed off alone by "
        "signoff/NAME.toml (Magic and KLayout DRC, netgen LVS, capacitance extraction and its "
        "row); the pictures are made by `make layout-plot` from the GDS those runs checked.")
    add("")
    L.extend(table(["leaf", "what", "size", "area", "wiring", "DRC / LVS / extraction",
                    "verdict", "run"],
                   [[f"`{leaf}`", LEAF_WORDS[leaf], f"{num(x['w'], 4)} × {num(x['h'], 4)} µm",
                     f"{num(x['area'], 5)} µm²",
                     "—" if x["wire"] is None else f"{num(x['wire'], 4)} fF",
                     " / ".join(x["checks"][k] for k in ("drc", "lvs", "pex")), x["verdict"],
                     f"signoff run signoff/{leaf}.toml ({x['date']})"] for leaf, x in lt.items()]))
    add("")
    add(f"The leaves take {num(total, 5)} µm² ({num(total / 1e6, 3)} mm²) against the plan's "
        f"{lim(MACRO_BUDGET_MM2)} mm² for the whole macro (HEIPL architecture, \"Floorplan and "
        "drawing\"); the top level is not drawn yet.")
    add("")
    for i, leaf in enumerate(LEAVES):
        x = lt[leaf]
        add(f"![layout of {leaf}]({leaf}-layout.png)")
        add("")
        add(f"*Figure {fig_no['layout']}{'abcde'[i]}. Cell `{leaf}`, {LEAF_WORDS[leaf]}, "
            f"{num(x['w'], 4)} × {num(x['h'], 4)} µm, drawn by layout/{leaf}.py.*")
        add("")

    # 7
    add("## 7. Why the published LC VCO became a ring")
    add("")
    pub = PUBLISHED
    add(f"HEIPL descends from the synthesizer of \"{pub['title']}\" ({pub['venue']}). Its "
        f"differential charge pump matches the charge and discharge currents with "
        f"{pub['cp_opamps']} op-amps and sets its current from {lim(pub['cp_ua'][0])} to "
        f"{lim(pub['cp_ua'][1])} µA with a 3-bit control (Section IV-D); HEIPL keeps the "
        f"technique, one op-amp driving a replica branch, and the 3-bit control, "
        f"{ICP_UNIT_UA} to {8 * ICP_UNIT_UA} µA. Its VCO (Section IV-A) is an LC "
        "cross-coupled pair with accumulation-mode MOS varactors "
        f"(C_MAX/C_MIN = {lim(pub['varactor_ratio'])}) and a {pub['bank_bits']}-bit switched-"
        f"capacitor bank, which together tune ±{lim(pub['tuning_pct'])} % to cover "
        f"{pub['band_ghz'][0]}–{pub['band_ghz'][1]} GHz. At {lim(f_out / 1e6)} MHz three things "
        "turn that choice around: the inductor's size, the tuning range the corners need, and "
        "area.")
    add("")
    rs = v["met5"]
    lc_rows, lc_area, lc_q = [], [], []
    for cpf in LC_TANK_PF:
        lt = 1 / ((2 * math.pi * f_out) ** 2 * cpf * 1e-12)
        spl = spiral(lt, SPIRAL_W_UM * 1e-6, SPIRAL_S_UM * 1e-6)
        area = spl["dout"] ** 2 * 1e6
        r_dc = rs * spl["length"] / (SPIRAL_W_UM * 1e-6)
        q_dc = 2 * math.pi * f_out * lt / r_dc
        lc_area.append(area)
        lc_q.append(q_dc)
        lc_rows.append([f"{lim(cpf)} pF", f"{num(lt * 1e9, 3)} nH", str(spl["n"]),
                        f"{num(spl['dout'] * 1e6, 3)} µm", f"{num(area, 2)} mm²",
                        f"{num(area / MACRO_BUDGET_MM2, 2)}×", f"{num(r_dc, 2)} Ω",
                        num(q_dc, 2)])
    add(f"**Inductor.** A tank at {lim(f_out / 1e6)} MHz needs L = 1 / ((2π f)² C). For tank "
        "capacitances a 300 MHz LC oscillator could plausibly have (varactor, switching pair, "
        "buffer and wiring), the table gives L and the smallest square spiral that reaches it "
        "by the modified Wheeler formula (S. S. Mohan et al., \"Simple Accurate Expressions for "
        "Planar Spiral Inductances\", IEEE Journal of Solid-State Circuits, October 1999), assumed drawn on the top metal "
        f"(met5, {num(rs * 1000, 3)} mΩ/sq in the kit's Magic technology file) with "
        f"{lim(SPIRAL_W_UM)} µm traces at {lim(SPIRAL_S_UM)} µm spacing, and the quality factor "
        "its DC resistance alone would allow (skin effect and the substrate only lower it):")
    add("")
    L.extend(table(["tank C", "L", "turns", "outer side", "area", "× macro budget",
                    "R_dc", "Q ≤ ωL/R_dc"], lc_rows))
    add("")
    add(f"The spirals take {num(min(lc_area) / MACRO_BUDGET_MM2, 2)} to "
        f"{num(max(lc_area) / MACRO_BUDGET_MM2, 2)} times the plan's {lim(MACRO_BUDGET_MM2)} mm² "
        f"for the whole macro, beside the pump's {num(v['cp_area'] / 1e6, 3)} mm² already drawn, "
        f"and their DC resistance alone holds their quality factor to {num(max(lc_q), 2)} or "
        "less.")
    add("")
    r_lo = max(r[2] for r in v["ranges"])     # the range that every corner and temperature covers
    r_hi = min(r[3] for r in v["ranges"])
    spans = [(r[3] - r[2]) / (r[3] + r[2]) * 100 for r in v["ranges"]]
    ratio = pub["varactor_ratio"]
    tank_max = (math.sqrt(ratio) - 1) / (math.sqrt(ratio) + 1) * 100
    f_fixed = []
    vl_tt = v["vlocks"][list(v["curves"]).index((MAIN, 27))] if (MAIN, 27) in v["curves"] else None
    if vl_tt is not None:
        for (c, t), (vv, ff) in v["curves"].items():
            f_fixed.append(float(np.interp(vl_tt, vv, ff)))
    fix_span = ((max(f_fixed) - min(f_fixed)) / (max(f_fixed) + min(f_fixed)) * 100
                if f_fixed else 0.0)
    add(f"**Tuning range.** Over the window {lim(WINDOW_EDGE)} V … VDD − {lim(WINDOW_EDGE)} V the "
        f"ring tunes ±{num(min(spans), 2)} % to ±{num(max(spans), 2)} % about its centre at every "
        f"corner and temperature (Figure {fig_no['vco']}), and every corner and temperature covers "
        f"{num(r_lo / 1e6)} … {num(r_hi / 1e6)} MHz within it. An LC tank whose whole capacitance were "
        f"varactor with the published C_MAX/C_MIN of {lim(ratio)} would tune ±{num(tank_max, 2)} %; "
        f"with fixed capacitance beside it, a few percent, which is why the published VCO needed "
        f"its {pub['bank_bits']}-bit bank for ±{lim(pub['tuning_pct'])} %." +
        (f" At the control voltage where the ring runs at {lim(f_out / 1e6)} MHz at {MAIN}, 27 °C "
         f"({num(vl_tt, 3)} V), it runs at {num(min(f_fixed) / 1e6)} … {num(max(f_fixed) / 1e6)} "
         f"MHz over the corners and temperatures (±{num(fix_span, 2)} % about their centre): the "
         "loop absorbs that spread inside the ring's window, while on an LC tank such a spread "
         "would take most of its tuning range and call for a band select." if f_fixed else ""))
    add("")
    vco_leaf = v["leaf_tab"]["vco"]
    add(f"**Area.** The ring with its V2I and buffer is drawn: the vco leaf takes "
        f"{num(vco_leaf['w'], 3)} × {num(vco_leaf['h'], 4)} µm, {num(vco_leaf['area'] / 1e6, 2)} mm² "
        f"(Section 6.7), against {num(min(lc_area), 2)} mm² or more for the inductor alone.")
    add("")

    # 8
    add("## 8. Runs behind this datasheet")
    add("")
    add("Each figure and table names its run; together:")
    add("")
    spec_s = run.report["checks"]["spec"].get("seconds")
    L.extend(table(["run", "date", "what"], [
        ["`signoff run signoff/heipl.toml`", date,
         f"every row and the benches lock, loop, cp, pfd_cp, vco, spur, divider_flow "
         f"(spec checks {num(spec_s / 60, 3)} min)" if spec_s else "every row"],
        *[[f"`signoff run signoff/{leaf}.toml`", x["date"],
           f"the drawn {leaf}: DRC, LVS, extraction, area and its row"]
          for leaf, x in v["leaf_tab"].items()],
        ["`make modes`", v["modes"]["started"],
         f"the lock at every code (N = 6, tt) and every ratio at its recommended code "
         f"({v['modes']['state']})"],
        ["make datasheet's own ngspice runs", v["own_date"],
         f"{v['n_jobs']} runs: VCO tuning, pump currents, PFD and pump transfer (build folder "
         f"{v['workdir_name']})"],
    ]))
    add("")
    return "\n".join(L) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="folder of the signoff run (build/signoff/heipl)")
    ap.add_argument("--out", required=True, help="folder for datasheet.md and its plots (docs)")
    ap.add_argument("--build", default=None, help="folder of the own runs (build/datasheet)")
    ap.add_argument("--rerun", action="store_true", help="run every own ngspice run again")
    ap.add_argument("--modes", default=str(ROOT / "build" / "modes" / "modes.json"),
                    help="the record of make modes (lock time per code and ratio)")
    ap.add_argument("--jobs", type=int, default=dr.WORKERS, help="own ngspice runs at once")
    ap.add_argument("--origin", default="",
                    help="what made the signoff run, e.g. 'bash .ci/run on a clean clone of C'")
    args = ap.parse_args()
    run = Run(Path(args.run).resolve())
    run.origin = args.origin
    run.modes_path = Path(args.modes).resolve()
    dr.WORKERS = max(1, args.jobs)
    out = Path(args.out).resolve()
    workdir = Path(args.build).resolve() if args.build else ROOT / "build" / "datasheet"
    try:
        build(run, out, workdir, args.rerun)
    except (DatasheetError, dr.RunError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
