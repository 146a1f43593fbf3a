# ------------------------------------------------------------------------------------------------
# test_loop: phase margin and crossover of the loop bench
# ------------------------------------------------------------------------------------------------
"""Known loops with analytic fc and PM, and garbled inputs that must raise (heipl.loopbench)."""
import numpy as np
import pytest

from heipl import loopbench as lb
from heipl.loopbench import LoopError, lock_point, loop_gain, phase_margin

F = np.logspace(3, 9, 241)          # the bench's AC grid: 1 kHz to 1 GHz, 40 points a decade
S = 2j * np.pi * F


def test_integrator_times_pole():
    # T = K / (s (1 + s/p)) with the pole at the crossover: PM = 90 - 45 = 45 deg exactly,
    # |T(wc)| = K / (wc sqrt 2) = 1
    wc = 2 * np.pi * 2e6
    t = wc * np.sqrt(2) / (S * (1 + S / wc))
    fc, pm = phase_margin(F, t)
    assert fc == pytest.approx(2e6, rel=2e-3)
    assert pm == pytest.approx(45.0, abs=0.2)


def test_type_two_loop_through_loop_gain():
    # Z = R + 1/(sC), H = 1: T = Icp Kvco (1 + sRC) / (N C s^2). With K' = Icp Kvco / (N C),
    # wc = sqrt(2 K') and the zero at wc / sqrt 3, |T(wc)| = 1 and PM = 60 deg; the half-period
    # delay of a 20 ns reference takes wc * 10 ns more
    icp, kvco, n, c = 40e-6, 375e6, 6, 30e-12
    wc = np.sqrt(2 * icp * kvco / (n * c))
    r = np.sqrt(3) / (wc * c)
    z = r + 1 / (S * c)
    h = np.ones_like(z)
    fc0, pm0 = phase_margin(F, loop_gain(F, z, h, icp, kvco, n, 0.0))
    assert fc0 == pytest.approx(wc / (2 * np.pi), rel=2e-3)
    assert pm0 == pytest.approx(60.0, abs=0.2)
    fc, pm = phase_margin(F, loop_gain(F, z, h, icp, kvco, n, 20e-9))
    assert fc == pytest.approx(fc0, rel=1e-6)
    assert pm == pytest.approx(60.0 - np.degrees(wc * 10e-9), abs=0.2)
    # twice the pump current moves fc by sqrt 2 (near the zero, so a little less); not equal
    fc2, _ = phase_margin(F, loop_gain(F, z, h, 2 * icp, kvco, n, 20e-9))
    assert fc2 > 1.3 * fc


def test_real_pole_in_h_costs_its_phase():
    icp, kvco, n, c = 40e-6, 375e6, 6, 30e-12
    wc = np.sqrt(2 * icp * kvco / (n * c))
    z = np.sqrt(3) / (wc * c) + 1 / (S * c)
    p = 2 * np.pi * 200e6
    h = 1 / (1 + S / p)
    fc, pm = phase_margin(F, loop_gain(F, z, h, icp, kvco, n, 0.0))
    assert pm == pytest.approx(60.0 - np.degrees(np.arctan(2 * np.pi * fc / p)), abs=0.2)


def test_nan_in_data_raises():
    t = 1e7 / S
    t[100] = np.nan
    with pytest.raises(LoopError):
        phase_margin(F, t)
    z = 1 / (S * 30e-12)
    z[5] = np.nan
    with pytest.raises(LoopError):
        loop_gain(F, z, np.ones_like(z), 40e-6, 375e6)


def test_curve_that_never_crosses_one_raises():
    with pytest.raises(LoopError):
        phase_margin(F, 1e12 / S)          # |T| > 1 up to 1 GHz
    with pytest.raises(LoopError):
        phase_margin(F, 1e2 / S)           # |T| < 1 from the start


def test_bad_scalars_raise():
    z = 1 / (S * 30e-12)
    for icp, kvco in ((0.0, 375e6), (40e-6, np.nan), (-40e-6, 375e6)):
        with pytest.raises(LoopError):
            loop_gain(F, z, np.ones_like(z), icp, kvco)


def test_lock_point_known_curve():
    v = np.round(np.arange(0.5, 1.31, 0.1), 3)
    f = 300e6 + 400e6 * (v - 0.87) - 100e6 * (v - 0.87) ** 2
    vl, kv = lock_point(v, f)
    assert vl == pytest.approx(0.87, abs=1e-6)
    assert kv == pytest.approx(400e6, rel=1e-6)


def test_lock_point_not_bracketed_raises():
    v = np.arange(0.5, 1.31, 0.1)
    with pytest.raises(LoopError):
        lock_point(v, 100e6 + 100e6 * v)     # 150 ... 230 MHz: never 300
    f = 300e6 + 400e6 * (v - 0.87)
    f[3] = np.nan
    with pytest.raises(LoopError):
        lock_point(v, f)


def test_code_pins_follow_icp_bits():
    """icp0 icp1 icp2 as the decks' hi / lo nodes: code 4 is icp2 alone, code 0 none."""
    assert lb.code_pins(4) == "lo lo hi"
    assert lb.code_pins(1) == "hi lo lo"
    assert lb.code_pins(0) == "lo lo lo"
    with pytest.raises(lb.LoopError):
        lb.code_pins(8)


def test_margin_takes_the_ratio_and_its_reference():
    """At a fixed filter and Icp, N = 8 at 37.5 MHz has less gain and more delay per cycle of
    crossover than N = 6: its crossover falls as 1/N and the delay term is fc * N / 300 MHz."""
    f = np.logspace(3, 9, 400)
    s = 2j * np.pi * f
    r1, c1, c2 = 8e3, 30e-12, 0.8e-12
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    ac = {"frequency": f, "v(vctrl)": z, "v(xo.vbn)": z * 0.5 / (1 + s / 2e9),
          "v(xo.vbp)": z * 0.5 / (1 + s / 3e9)}
    fc6, pm6 = lb.margin(ac, 40e-6, 350e6, 6)
    fc8, pm8 = lb.margin(ac, 40e-6, 350e6, 8)
    assert fc8 < fc6
    h = (1 + s[0] / 2e9) / (1 + s / 2e9)        # the lower pole's transfer, 1 at the first point
    t6 = lb.loop_gain(f, z, h, 40e-6, 350e6, n=6, t_ref=20e-9)
    assert (fc6, pm6) == pytest.approx(lb.phase_margin(f, t6), rel=1e-9)
