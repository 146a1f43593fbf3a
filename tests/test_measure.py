"""The lock bench's measurements on inputs with a known answer, and on broken inputs that must fail.

The raw reader (heipl.spiceraw), the matching-loop settling time (lockdetect.match_time) and the
detector's guards against NaN. Inputs are made here, in memory or in pytest's tmp_path."""
from __future__ import annotations

import numpy as np
import pytest

from heipl import lockdetect, spiceraw


def write_raw(path, names, data, npts_header=None):
    """A binary raw file as ngspice writes it: header, then float64 rows of every vector."""
    npts = len(data) if npts_header is None else npts_header
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode()
                     + np.asarray(data, dtype="<f8").tobytes())


def test_raw_reads_back(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    data = np.column_stack([t, np.sin(t * 1e9), -t])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(vsup)"], data)
    v = spiceraw.read(tmp_path / "a.raw")
    assert v["time"] == pytest.approx(t)
    assert v["v(a)"] == pytest.approx(np.sin(t * 1e9))
    assert v["i(vsup)"] == pytest.approx(-t)


def test_raw_truncated_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    data = np.column_stack([t, t])
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], data, npts_header=20)
    with pytest.raises(ValueError, match="truncated"):
        spiceraw.read(tmp_path / "a.raw")


def test_raw_nan_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    v = t.copy()
    v[5] = np.nan
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], np.column_stack([t, v]))
    with pytest.raises(ValueError, match="NaN"):
        spiceraw.read(tmp_path / "a.raw")


def test_raw_garbled_header_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(64))
    with pytest.raises(ValueError):
        spiceraw.read(tmp_path / "a.raw")


def test_crossings_nan_fails():
    with pytest.raises(ValueError, match="NaN"):
        lockdetect.rising_crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.8]), 0.9)


def test_detect_nan_edge_fails():
    with pytest.raises(ValueError, match="NaN"):
        lockdetect.detect([20e-9, np.nan], [21e-9, 41e-9], [], 6, 50e6, 0.0)


def _match_case(offsets_mv, t_ref=20e-9, t_en=30e-9):
    """rep - vctrl holds offsets_mv[k] (mV) through reference cycle k; vctrl carries a fast
    pulse each cycle that a sample-by-sample comparison would see but a cycle mean does not."""
    n = len(offsets_mv)
    edges = t_en + t_ref * np.arange(n + 1)
    t = np.linspace(t_en, edges[-1], 200 * n + 1)
    k = np.minimum(((t - t_en) // t_ref).astype(int), n - 1)
    vctrl = 0.9 + 0.3 * (((t - t_en) % t_ref) < 0.2e-9)      # a 300 mV, 200 ps step each cycle
    rep = vctrl + np.asarray(offsets_mv)[k] * 1e-3
    return t, rep, vctrl, edges, t_en, t_ref


def test_match_time_known():
    # 5 cycles 30 mV off, one 5 mV, one 12 mV (a late miss), then 6 within 10 mV: matched from cycle 7
    t, rep, vctrl, edges, t_en, t_ref = _match_case([30] * 5 + [5, 12] + [4] * 6)
    assert lockdetect.match_time(t, rep, vctrl, edges, t_en) == pytest.approx(7 * t_ref, rel=1e-6)


def test_match_time_sign_does_not_matter():
    t, rep, vctrl, edges, t_en, t_ref = _match_case([-30] * 3 + [-4] * 5)
    assert lockdetect.match_time(t, rep, vctrl, edges, t_en) == pytest.approx(3 * t_ref, rel=1e-6)
    t, rep, vctrl, edges, t_en, t_ref = _match_case([30] * 3 + [4] * 5)
    assert lockdetect.match_time(t, rep, vctrl, edges, t_en) == pytest.approx(3 * t_ref, rel=1e-6)


def test_match_time_unmatched_end_is_none():
    t, rep, vctrl, edges, t_en, _ = _match_case([4] * 5 + [15])
    assert lockdetect.match_time(t, rep, vctrl, edges, t_en) is None


def test_match_time_nan_fails():
    t, rep, vctrl, edges, t_en, _ = _match_case([4] * 5)
    rep[17] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        lockdetect.match_time(t, rep, vctrl, edges, t_en)
