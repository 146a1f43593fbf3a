# ------------------------------------------------------------------------------------------------
# spur: sidebands of a sampled clock, relative to its carrier (product code; tests/test_spur.py)
# ------------------------------------------------------------------------------------------------
"""Reference spur of a clock from uniformly sampled values of its fundamental, y = cos(2 pi phi(t)).

    spectrum      |FFT(y w)|^2 with w the 4-term Blackman-Harris window (side lobes -92 dB,
                  main lobe +-4 bins), over the whole record
    tone power    the sum over the +-4 bins around the tone's bin (the whole main lobe, so a tone
                  between bins reads the same)
    carrier       the largest bin, which must lie within 1 % of the expected carrier
    sideband_dbc  10 log10 (tone power at carrier -+ offset / carrier power), lower and upper

The record must hold at least `min_cycles` periods of the offset (200 reference cycles for the
reference spur), be sampled uniformly, and reach above the carrier plus twice the offset; anything
else (NaN, a short or uneven record, no carrier where expected) raises SpurError, so that no figure
comes from a record that cannot give one.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

LOBE = 4                    # bins each side of a tone: the window's main lobe
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)


class SpurError(ValueError):
    """The record cannot give a spur figure."""


def window(m: int) -> np.ndarray:
    k = np.arange(m) * 2 * np.pi / m
    a0, a1, a2, a3 = BH4
    return a0 - a1 * np.cos(k) + a2 * np.cos(2 * k) - a3 * np.cos(3 * k)


def check_record(t: np.ndarray, y: np.ndarray) -> float:
    """The sample step of a valid record (s); SpurError otherwise."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 64:
        raise SpurError("spur: time and samples must be 1-D, of one length, at least 64 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise SpurError("spur: the record holds NaN or infinite values")
    dt = np.diff(t)
    step = float(np.mean(dt))
    if not step > 0 or np.max(np.abs(dt - step)) > 1e-6 * step:
        raise SpurError("spur: the record is not sampled uniformly")
    return step


def spectrum(t: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(frequencies in Hz, power per bin, windowed) of a valid record."""
    step = check_record(t, y)
    y = np.asarray(y, dtype=float)
    m = y.size
    x = np.fft.rfft((y - np.mean(y)) * window(m))
    return np.fft.rfftfreq(m, step), np.abs(x) ** 2


def _tone(p: np.ndarray, j: int) -> float:
    lo, hi = max(0, j - LOBE), min(p.size, j + LOBE + 1)
    return float(np.sum(p[lo:hi]))


def sideband_dbc(t: np.ndarray, y: np.ndarray, f_carrier: float, f_offset: float,
                 min_cycles: int = 200) -> dict[str, float]:
    """Sidebands at f_carrier -+ f_offset relative to the carrier (dBc); see the module's text."""
    step = check_record(t, y)
    m = np.asarray(t).size
    span = m * step
    if span * f_offset < min_cycles - 1e-6:
        raise SpurError(f"spur: the record holds {span * f_offset:.1f} periods of the offset, "
                        f"fewer than {min_cycles}")
    if 1 / (2 * step) <= f_carrier + 2 * f_offset:
        raise SpurError("spur: the sampling rate does not reach above the carrier and its sidebands")
    f, p = spectrum(t, y)
    df = f[1] - f[0]
    if f_offset < 4 * LOBE * df:
        raise SpurError("spur: the offset is too close to the carrier for the record's resolution")
    jc = int(np.argmax(p))
    if abs(f[jc] - f_carrier) > 0.01 * f_carrier:
        raise SpurError(f"spur: the largest tone is at {f[jc]/1e6:.3f} MHz, not near the carrier "
                        f"({f_carrier/1e6:.3f} MHz)")
    pc = _tone(p, jc)
    shift = int(round(f_offset / df))
    if jc - shift - LOBE < 1 or jc + shift + LOBE >= p.size:
        raise SpurError("spur: a sideband falls outside the spectrum")
    lower = 10 * np.log10(max(_tone(p, jc - shift), 1e-300) / pc)
    upper = 10 * np.log10(max(_tone(p, jc + shift), 1e-300) / pc)
    return {"carrier_hz": float(f[jc]), "lower_dbc": float(lower), "upper_dbc": float(upper),
            "spur_dbc": float(max(lower, upper))}


def read_phase(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """The model's phase record: lines 'T PHASE' (s, cycles); SpurError on any unreadable line."""
    ts, ph = [], []
    for k, line in enumerate(Path(path).read_text().splitlines()):
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            ts.append(float(parts[0]))
            ph.append(float(parts[1]))
        except ValueError:
            raise SpurError(f"spur: {Path(path).name} line {k + 1} is not 'time phase': {line!r}")
    if not ts:
        raise SpurError(f"spur: {Path(path).name} is empty")
    return np.array(ts), np.array(ph)
