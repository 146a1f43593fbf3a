# ------------------------------------------------------------------------------------------------
# test_spur: the reference-spur measurement on signals with known sidebands, and garbled input
# ------------------------------------------------------------------------------------------------
"""heipl.spur on phase-modulated clocks whose sidebands are known exactly, and on records that
cannot give a figure (they must raise, never print a number)."""
import math
from pathlib import Path

import numpy as np
import pytest

from heipl.spur import SpurError, read_phase, sideband_dbc

CASES = Path(__file__).parent / "cases"
FC, FM = 300e6, 50e6             # the carrier and the reference offset of the spur bench
STEP = 25e-12                    # the bench's sample step
M = 160000                       # 200 reference cycles
TOL_DB = 1.0                     # a factor of 2 in power is 3 dB; in amplitude 6 dB


def bessel_j(n: int, x: float) -> float:
    return sum((-1) ** k / (math.factorial(k) * math.factorial(k + n)) * (x / 2) ** (2 * k + n)
               for k in range(30))


def pm_clock(beta: float, m: int = M, fc: float = FC, step: float = STEP, t0: float = 2e-6):
    t = t0 + np.arange(m) * step
    return t, np.cos(2 * np.pi * fc * t + beta * np.sin(2 * np.pi * FM * t))


def test_tolerance_catches_a_factor_of_two():
    assert TOL_DB < 10 * math.log10(2)


@pytest.mark.parametrize("target_dbc", [-40.0, -60.0, -80.0])
def test_known_pm_sidebands(target_dbc):
    # sidebands of cos(wc t + beta sin wm t) are J1(beta) / J0(beta) of the carrier
    beta = 2 * 10 ** (target_dbc / 20)
    expect = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    t, y = pm_clock(beta)
    sb = sideband_dbc(t, y, FC, FM)
    assert sb["carrier_hz"] == pytest.approx(FC, rel=1e-6)
    assert sb["lower_dbc"] == pytest.approx(expect, abs=TOL_DB)
    assert sb["upper_dbc"] == pytest.approx(expect, abs=TOL_DB)
    assert sb["spur_dbc"] == pytest.approx(expect, abs=TOL_DB)


def test_one_sided_tone_between_bins():
    # a lone tone 100 kHz above the upper sideband's bin (bins are 250 kHz): the main-lobe sum
    # still reads its power; the lower side sees only the window's far side lobes
    t = 2e-6 + np.arange(M) * STEP
    a = 10 ** (-50 / 20)
    y = np.cos(2 * np.pi * FC * t) + a * np.cos(2 * np.pi * (FC + FM + 100e3) * t)
    sb = sideband_dbc(t, y, FC, FM)
    assert sb["upper_dbc"] == pytest.approx(-50.0, abs=TOL_DB)
    assert sb["lower_dbc"] < -120
    assert sb["spur_dbc"] == sb["upper_dbc"]


def test_nan_fails():
    t, y = pm_clock(1e-3)
    y[1000] = np.nan
    with pytest.raises(SpurError):
        sideband_dbc(t, y, FC, FM)


def test_uneven_sampling_fails():
    t, y = pm_clock(1e-3)
    t[5000:] += 3e-12
    with pytest.raises(SpurError):
        sideband_dbc(t, y, FC, FM)


def test_short_record_fails():
    t, y = pm_clock(1e-3, m=M // 2)
    with pytest.raises(SpurError):
        sideband_dbc(t, y, FC, FM)


def test_no_carrier_where_expected_fails():
    t, y = pm_clock(1e-3, fc=200e6)
    with pytest.raises(SpurError):
        sideband_dbc(t, y, FC, FM)


def test_undersampled_fails():
    # 1.5 ns steps: the Nyquist frequency, 333 MHz, is below the upper sideband (350 MHz)
    t, y = pm_clock(1e-3, m=M // 60, step=STEP * 60)
    with pytest.raises(SpurError):
        sideband_dbc(t, y, FC, FM)


def test_lengths_differ_fails():
    t, y = pm_clock(1e-3)
    with pytest.raises(SpurError):
        sideband_dbc(t[:-1], y, FC, FM)


def test_garbled_phase_file_fails():
    with pytest.raises(SpurError):
        read_phase(CASES / "spur_phase_garbled.txt")
