# ------------------------------------------------------------------------------------------------
# model: runs the loop's real-number model (model/pll_model.sv, built by `make model`)
# ------------------------------------------------------------------------------------------------
"""Runs build/model/pll_tb (Verilator) with a parameter set from heipl.modelparams and reads what
it writes: the rising edges of ref, fb and clk (exact times), a trace of vctrl and the ring's
frequency, and, for the spur, the ring's phase.

lock() runs the same start as the transistor lock bench (en at 30 ns, mid reference period, vctrl
discharged, the bench's record) and applies the same lock detector (heipl.lockdetect) to the model's edges.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heipl import kit, lockdetect

BIN = kit.ROOT / "build" / "model" / "pll_tb"
PARAMS = ["f0", "kvco", "v0", "tau_v2i", "t_rst", "iup", "idn", "q_ovl", "i_leak", "r1", "c1",
          "c2", "vdd"]


class ModelError(RuntimeError):
    """The model could not run or wrote something unreadable: no figure may be printed."""


@dataclass
class Record:
    ref: np.ndarray          # s, rising edges
    fb: np.ndarray
    clk: np.ndarray
    trace: np.ndarray | None = None     # columns t, vctrl, f_ring
    phase: np.ndarray | None = None     # columns t, phase (cycles)


def run(params: dict[str, float], workdir: Path, *, n: int, t_stop: float, t_en: float,
        t_ref0: float, t_ref: float, vctrl_init: float = 0.0, trace_dt: float | None = None,
        phase_t0: float | None = None, phase_dt: float | None = None,
        tag: str = "model") -> Record:
    if not BIN.exists():
        raise ModelError(f"{BIN} is missing; build it with `make model`")
    missing = [k for k in PARAMS if k not in params]
    if missing:
        raise ModelError(f"model: parameters missing: {', '.join(missing)}")
    args = [str(BIN)] + [f"+{k}={params[k]:.15e}" for k in PARAMS]
    args += [f"+n={n}", f"+t_stop={t_stop:.15e}", f"+t_en={t_en:.15e}", f"+t_ref0={t_ref0:.15e}",
             f"+t_ref={t_ref:.15e}", f"+vctrl_init={vctrl_init:.15e}", f"+events={tag}_events.txt"]
    if trace_dt is not None:
        args += [f"+trace={tag}_trace.txt", f"+trace_dt={trace_dt:.15e}"]
    if phase_dt is not None:
        args += [f"+phase={tag}_phase.txt", f"+phase_dt={phase_dt:.15e}",
                 f"+phase_t0={phase_t0:.15e}"]
    (workdir / f"{tag}.cmd").write_text(" ".join(args) + "\n")
    with open(workdir / f"{tag}.log", "w") as log:
        r = subprocess.run(args, cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    text = (workdir / f"{tag}.log").read_text(errors="replace")
    if r.returncode != 0 or "model: done" not in text:
        raise ModelError(f"model: exit {r.returncode}; see {workdir}/{tag}.log")
    edges: dict[str, list[float]] = {"r": [], "f": [], "c": []}
    for k, line in enumerate((workdir / f"{tag}_events.txt").read_text().splitlines()):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in edges:
            raise ModelError(f"model: events line {k + 1} unreadable: {line!r}")
        edges[parts[0]].append(float(parts[1]))
    rec = Record(*(np.array(edges[x]) for x in "rfc"))
    if trace_dt is not None:
        rec.trace = np.loadtxt(workdir / f"{tag}_trace.txt", ndmin=2)
    if phase_dt is not None:
        rec.phase = np.loadtxt(workdir / f"{tag}_phase.txt", ndmin=2)
    for name, arr in (("trace", rec.trace), ("phase", rec.phase)):
        if arr is not None and not np.all(np.isfinite(arr)):
            raise ModelError(f"model: the {name} holds NaN or infinite values")
    return rec


def first_ref_edge(t_en: float, t_ref: float) -> float:
    """The lock bench's reference: its first edge such that enable lands mid-period (DR-4)."""
    td = (t_en + t_ref / 2) % t_ref
    return td + t_ref if td < 1e-9 else td


def lock(params: dict[str, float], workdir: Path, *, n: int, f_ref: float, t_en: float,
         t_stop: float) -> tuple[lockdetect.LockResult, Record]:
    """The lock bench's start on the model; the lock detector's verdict on its edges up to t_stop.

    The model runs half a reference period longer, so that an fb edge just before t_stop (the
    model settles with fb slightly early when its pump's net charge is positive) is paired with
    its own reference edge, which would fall just after the record otherwise."""
    t_ref = 1 / f_ref
    rec = run(params, workdir, n=n, t_stop=t_stop + t_ref / 2, t_en=t_en,
              t_ref0=first_ref_edge(t_en, t_ref), t_ref=t_ref, vctrl_init=0.0, trace_dt=1e-9,
              tag="model")
    ref = rec.ref[rec.ref > t_en]
    fb = rec.fb[rec.fb <= t_stop]
    clk = rec.clk[rec.clk <= t_stop]
    return lockdetect.detect(ref, fb, clk, n, f_ref, t_en), rec
