"""The lock detector on waveforms the project writes (tests/cases/lock_*.csv, from make_cases.py).

Each case's expected lock time follows from how its edges were placed, not from the detector."""
from __future__ import annotations

import csv
import json
from pathlib import Path

import numpy as np
import pytest

from heipl import lockdetect

CASES = Path(__file__).resolve().parent / "cases"
SPEC = {c["name"]: c for c in json.loads((CASES / "lock_cases.json").read_text())}


def load(name: str) -> dict[str, np.ndarray]:
    sig: dict[str, list[tuple[float, float]]] = {}
    with open(CASES / f"lock_{name}.csv") as fh:
        rows = csv.DictReader(line for line in fh if not line.startswith("#"))
        for r in rows:
            sig.setdefault(r["signal"], []).append((float(r["t_s"]), float(r["v"])))
    return {k: np.array(v) for k, v in sig.items()}


def run(name: str) -> lockdetect.LockResult:
    c = SPEC[name]
    w = load(name)
    edges = {k: lockdetect.rising_crossings(v[:, 0], v[:, 1], 0.9) for k, v in w.items()}
    return lockdetect.detect(edges["ref"], edges["fb"], edges["clk_out"], c["n"], c["f_ref"],
                             c["t_enable"])


@pytest.mark.parametrize("name", sorted(SPEC))
def test_lock_time(name):
    res = run(name)
    want = SPEC[name]["lock_time"]
    if want is None:
        assert not res.locked, f"{name}: reported lock at {res.lock_time}"
    else:
        assert res.locked, f"{name}: no lock reported ({res.tail_good} good cycles at the end)"
        assert res.lock_time == pytest.approx(want, abs=1e-12)


def test_wrong_clk_is_a_frequency_miss():
    """fb is locked in period and phase; only clk_out's own frequency shows the 2x error."""
    res = run("wrong_clk")
    tail = res.cycles[-20:]
    assert all(c.phase_ok and c.period_ok for c in tail)
    assert not any(c.freq_ok for c in tail)
    assert tail[-1].f_out == pytest.approx(150e6, rel=1e-3)


def test_slips_pair_nearest_edge():
    """After 30 slow cycles the locked fb edges are paired with reference edges 7 ahead of index."""
    res = run("slips")
    assert abs(res.cycles[-1].phase_error) < 20e-12
    assert res.spo == pytest.approx(-10e-12, abs=1e-12)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert lockdetect.rising_crossings(t, v, 0.9) == pytest.approx([0.5])


def test_no_fb_edges_is_no_lock():
    res = lockdetect.detect([20e-9, 40e-9], [], [], 6, 50e6, 30e-9)
    assert not res.locked and res.cycles == []


def _pulses(t, edges, width=5e-9, ramp=40e-12, vdd=1.8):
    """Rising edges at the given times, each high for `width`, sampled on t."""
    pts_t, pts_v = [0.0], [0.0]
    for e in edges:
        pts_t += [e - ramp / 2, e + ramp / 2, e + width - ramp / 2, e + width + ramp / 2]
        pts_v += [0.0, vdd, vdd, 0.0]
    return np.interp(t, pts_t, pts_v)


def test_record_end_keeps_the_last_fb_with_its_own_reference():
    """The lock bench's record runs half a reference period past the judged end (3 us here), so an
    fb edge 30 ps before the last reference edge, which falls 5 ps after the judged end, is paired
    with it: the loop reads locked with its -30 ps offset. Cut at the judged end, the same record
    pairs that fb edge with the reference edge before it, a 20 ns error in its last cycle."""
    from heipl import lockbench
    f_ref, n, t_stop = 50e6, 6, 3.0e-6
    ref = [k / f_ref + 5e-12 for k in range(1, 152)]         # the 150th 5 ps after t_stop
    fb = [r - 30e-12 for r in ref[2:150]]
    clk = [a + (b - a) * (i + 1) / n for a, b in zip(fb[:-1], fb[1:]) for i in range(n)]
    t = np.sort(np.unique(np.concatenate([np.linspace(0.0, t_stop + 0.5 / f_ref, 400001),
                                          np.array(ref + fb + clk)])))
    v = {"time": t, "v(ref)": _pulses(t, ref), "v(xdut.fb)": _pulses(t, fb),
         "v(clk_out)": _pulses(t, clk, width=1.6e-9)}
    e = lockbench.edges(v, 1.8, f_ref)
    res = lockdetect.detect(e["ref"], e["fb"], e["clk"], n, f_ref, lockbench.T_EN)
    assert e["fb"][-1] == pytest.approx(ref[149] - 30e-12, abs=1e-12)
    assert res.locked
    assert res.cycles[-1].phase_error == pytest.approx(-30e-12, abs=1e-12)
    assert res.spo == pytest.approx(-30e-12, abs=1e-12)
    cut = t <= t_stop
    short = {k: (w[cut] if k != "time" else t[cut]) for k, w in v.items()}
    e = lockbench.edges(short, 1.8, 1e30)                  # no extension: judged to the cut
    res = lockdetect.detect(e["ref"], e["fb"], e["clk"], n, f_ref, lockbench.T_EN)
    assert not res.locked
    assert res.cycles[-1].phase_error == pytest.approx(20e-9 - 30e-12, abs=1e-12)


# ---- relock: the lock definition on each segment of a disturbed record (heipl.lockbench) ----

def _locked_edges(t0, t1, n, f_ref, settle, err0=2e-9):
    """Edges of a loop that starts at t0 with a phase error err0 decaying to zero over `settle`
    cycles (output too slow by the same fraction), then stays locked up to t1."""
    ref = np.arange(t0 + 1 / f_ref, t1, 1 / f_ref)
    err = np.where(np.arange(ref.size) < settle, err0 * (1 - np.arange(ref.size) / settle), 0.0)
    fb = ref + err
    clk = []
    for a, b in zip(fb[:-1], fb[1:]):
        clk.extend(np.linspace(a, b, n + 1)[:-1])
    return {"ref": ref, "fb": fb, "clk": np.array(clk)}


def test_relock_segments_count_from_each_disturbance():
    """N 6 -> 5 at 2.6 us: the second segment is judged with N = 5 and its lock counts from 2.6 us;
    judged with N = 6 it would never lock (its output is 250 MHz, not 300)."""
    from heipl import lockbench
    f_ref = 50e6
    a = _locked_edges(30e-9, 2.6e-6, 6, f_ref, settle=40)
    b = _locked_edges(2.6e-6, 5.0e-6, 5, f_ref, settle=30)
    e = {k: np.concatenate([a[k], b[k]]) for k in a}
    segs = [(30e-9, 2.6e-6, 6, 4), (2.6e-6, None, 5, 4)]
    first, second = lockbench.judge_segments(e, 5.0e-6, f_ref, segs)
    assert first.locked and second.locked
    # the first good cycle is the one whose error has fallen below 100 ps; 16 of them make lock
    k1 = int(np.ceil(40 * (1 - 100e-12 / 2e-9) + 1e-9))
    assert first.lock_time == pytest.approx(a["fb"][k1 + 15] - 30e-9, abs=1e-12)
    k2 = int(np.ceil(30 * (1 - 100e-12 / 2e-9) + 1e-9))
    assert second.lock_time == pytest.approx(b["fb"][k2 + 15] - 2.6e-6, abs=1e-12)
    wrong = lockbench.judge_segments(e, 5.0e-6, f_ref, [(30e-9, 2.6e-6, 6, 4), (2.6e-6, None, 6, 4)])
    assert not wrong[1].locked


def test_disturbance_schedules():
    from heipl import lockbench
    assert [s[2] for s in lockbench.schedule("n", 6, 4)] == [6, 5, 6]
    assert [s[3] for s in lockbench.schedule("code", 6, 4)] == [4, 0, 4]
    en = lockbench.schedule("en", 6, 4)
    assert en[1][0] == pytest.approx(lockbench.T_DIST + lockbench.T_OFF)
    with pytest.raises(ValueError):
        lockbench.schedule("n", 5, 4)
    with pytest.raises(ValueError):
        lockbench.schedule("nokit", 6, 4)
