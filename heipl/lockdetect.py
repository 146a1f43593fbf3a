"""Lock detector: when does the loop lock, by the architecture's definition of lock.

Lock is the output frequency within 0.5 % of N * f_ref and the PFD phase error below 100 ps, for 16
consecutive reference cycles, after which every cycle to the end of the record stays so.

For each feedback edge k (k >= 1), with t_fb,k its rising threshold crossing:
    ref pairing      t_ref,k  = the reference edge nearest to t_fb,k      (never paired by index)
    phase error      e_k      = t_fb,k - t_ref,k                          good if |e_k| < 100 ps
    output frequency f_out,k  = (m - 1) / (c_last - c_first), from the m clk_out rising crossings
                                c_first ... c_last that lie in (t_fb,k-1, t_fb,k]
                                                                          good if |f_out,k / (N f_ref) - 1| <= 0.5 %
    divider period   T_fb,k   = t_fb,k - t_fb,k-1                         good if |T_fb,k f_ref - 1| <= 0.5 %
The output frequency comes from clk_out itself, not from N / T_fb,k, so a divider that divides by
the wrong number (a reversed n[3:0], say) cannot read as lock; the divider period check catches a
missing or extra feedback edge.

A cycle is good when all three hold. Lock time is enable to the end of the 16th good cycle (the later
of t_fb,k and t_ref,k) of the last run of good cycles, which must last to the end of the record;
a record that ends with fewer than 16 good cycles in a row has no lock (lock_time is None).

acquisition is enable to the first cycle whose output frequency is within 0.5 % (frequency acquired);
the rest of the lock time is phase settling and the 16-cycle window. spo is the mean phase error over
the last 16 cycles of the record.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

FREQ_TOL = 0.005        # 0.5 % of N * f_ref
PHASE_TOL = 100e-12     # 100 ps
WINDOW = 16             # consecutive good reference cycles


def rising_crossings(t: np.ndarray, v: np.ndarray, threshold: float) -> np.ndarray:
    """Times where v rises through threshold, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("rising_crossings: time and value must be 1-D and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("rising_crossings: the waveform holds NaN or infinite samples")
    if len(t) > 1 and np.any(np.diff(t) < 0):
        raise ValueError("rising_crossings: time is not monotonic")
    above = v >= threshold
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (threshold - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


@dataclass
class Cycle:
    t_fb: float
    t_ref: float
    phase_error: float
    f_out: float          # Hz; 0 where clk_out had fewer than two edges in the cycle
    t_fb_period: float
    freq_ok: bool
    phase_ok: bool
    period_ok: bool

    @property
    def good(self) -> bool:
        return self.freq_ok and self.phase_ok and self.period_ok

    @property
    def end(self) -> float:
        return max(self.t_fb, self.t_ref)


@dataclass
class LockResult:
    cycles: list[Cycle] = field(default_factory=list)
    lock_time: float | None = None      # s from enable; None: no lock
    acquisition: float | None = None    # s from enable; None: frequency never acquired
    spo: float | None = None            # s, mean phase error of the last 16 cycles
    tail_good: int = 0                  # good cycles in a row at the end of the record

    @property
    def locked(self) -> bool:
        return self.lock_time is not None


def detect(ref_edges, fb_edges, clk_edges, n: int, f_ref: float, t_enable: float) -> LockResult:
    """Apply the lock definition to rising-edge times (s) of ref, fb and clk_out."""
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    clk = np.sort(np.asarray(clk_edges, dtype=float))
    for name, e in (("ref", ref), ("fb", fb), ("clk_out", clk)):
        if not np.all(np.isfinite(e)):
            raise ValueError(f"detect: {name} edge times hold NaN or infinite values")
    res = LockResult()
    if len(ref) == 0 or len(fb) < 2:
        return res
    f_target = n * f_ref
    for k in range(1, len(fb)):
        t0, t1 = fb[k - 1], fb[k]
        j = int(np.argmin(np.abs(ref - t1)))
        t_ref = ref[j]
        inside = clk[(clk > t0) & (clk <= t1)]
        if len(inside) >= 2:
            f_out = (len(inside) - 1) / (inside[-1] - inside[0])
        else:
            f_out = 0.0
        err = t1 - t_ref
        res.cycles.append(Cycle(
            t_fb=t1, t_ref=t_ref, phase_error=err, f_out=f_out, t_fb_period=t1 - t0,
            freq_ok=abs(f_out / f_target - 1) <= FREQ_TOL,
            phase_ok=abs(err) < PHASE_TOL,
            period_ok=abs((t1 - t0) * f_ref - 1) <= FREQ_TOL))
    # the run of good cycles that lasts to the end of the record
    tail = 0
    for c in reversed(res.cycles):
        if not c.good:
            break
        tail += 1
    res.tail_good = tail
    if tail >= WINDOW:
        first = len(res.cycles) - tail
        res.lock_time = res.cycles[first + WINDOW - 1].end - t_enable
    for c in res.cycles:
        if c.freq_ok:
            res.acquisition = c.t_fb - t_enable
            break
    if len(res.cycles) >= WINDOW:
        res.spo = float(np.mean([c.phase_error for c in res.cycles[-WINDOW:]]))
    return res


MATCH_TOL = 10e-3       # V: the pump's replica node within 10 mV of vctrl


def match_time(t, rep, vctrl, ref_edges, t_enable: float, tol: float = MATCH_TOL) -> float | None:
    """Enable to the end of the last whole reference cycle whose mean |rep - vctrl| is tol or more:
    from then on to the end of the record every cycle's mean stays below tol (the match holds).

    The means are over whole reference cycles (trapezoid integral / period), because vctrl itself
    jumps by Icp*R1 during each pump pulse, far faster than the matching loop; what the loop must
    hold is the replica's mean level. None when the last whole cycle still misses.
    """
    t = np.asarray(t, dtype=float)
    d = np.asarray(rep, dtype=float) - np.asarray(vctrl, dtype=float)
    edges = np.sort(np.asarray(ref_edges, dtype=float))
    if t.shape != d.shape or t.ndim != 1:
        raise ValueError("match_time: time, rep and vctrl must be 1-D and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d)) and np.all(np.isfinite(edges))):
        raise ValueError("match_time: the waveforms hold NaN or infinite samples")
    edges = edges[(edges >= t_enable) & (edges <= t[-1])]
    if len(edges) < 2:
        raise ValueError("match_time: fewer than two reference edges after enable")
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (t >= a) & (t <= b)
        ts, ds = np.concatenate(([a], t[sel], [b])), np.concatenate(
            ([np.interp(a, t, d)], d[sel], [np.interp(b, t, d)]))
        means.append(np.trapezoid(ds, ts) / (b - a))
    ok = np.abs(np.array(means)) < tol
    if not ok[-1]:
        return None
    bad = np.nonzero(~ok)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    # the cycle starting at edges[first_good] is the first of the run that lasts: matched from its start
    return float(edges[first_good] - t_enable)
