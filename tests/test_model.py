# ------------------------------------------------------------------------------------------------
# test_model: the loop's real-number model against its own equations
# ------------------------------------------------------------------------------------------------
"""The model (build/model/pll_tb, `make model`) with the tt parameter set in tests/cases (simulated
by heipl.modelparams on the header and extracted-pump netlist of the CI run of 7db5ca6, before its
net charge was read by meas avg; any plausible set serves here): it locks, and where it settles
follows from charge balance. At lock the up pulse outlasts the down pulse by the phase error e
(fb after ref: e > 0), and each cycle's charge adds to zero:
    iup * e + q_ovl - i_leak * T_ref = 0,   so   e = (i_leak * T_ref - q_ovl) / iup."""
import json
from pathlib import Path

import numpy as np
import pytest

from heipl import lockdetect, model

CASES = Path(__file__).parent / "cases"
P = json.loads((CASES / "model_params_tt.json").read_text())


def settled_error(params, tmp_path, n=6, f_ref=50e6):
    res, _ = model.lock(params, tmp_path, n=n, f_ref=f_ref, t_en=30e-9, t_stop=4e-6)
    assert res.locked, "the model does not lock"
    return res, np.mean([c.phase_error for c in res.cycles[-16:]])


@pytest.mark.parametrize("q_ovl, i_leak", [(0.0, 0.0), (-0.4e-15, 0.0), (0.7e-15, 0.0),
                                           (0.0, 2e-9)])
def test_static_phase_error_from_charge_balance(tmp_path, q_ovl, i_leak):
    p = dict(P, q_ovl=q_ovl, i_leak=i_leak)
    _, e = settled_error(p, tmp_path)
    expect = (i_leak * 20e-9 - q_ovl) / p["iup"]
    assert e == pytest.approx(expect, abs=0.3e-12)


def test_locks_at_n5_from_60mhz(tmp_path):
    res, _ = settled_error(P, tmp_path, n=5, f_ref=60e6)
    assert res.cycles[-1].f_out == pytest.approx(300e6, rel=1e-4)


def test_out_of_range_pin_acts_as_8(tmp_path):
    # the pin at 12 divides by 8: from a 37.5 MHz reference the loop locks at 300 MHz
    t_ref = 1 / 37.5e6
    rec = model.run(P, tmp_path, n=12, t_stop=4e-6, t_en=30e-9,
                    t_ref0=model.first_ref_edge(30e-9, t_ref), t_ref=t_ref)
    res = lockdetect.detect(rec.ref[rec.ref > 30e-9], rec.fb, rec.clk, 8, 37.5e6, 30e-9)
    assert res.locked
    assert res.cycles[-1].f_out == pytest.approx(300e6, rel=1e-4)


def test_missing_parameter_fails(tmp_path):
    p = dict(P)
    del p["kvco"]
    with pytest.raises(model.ModelError):
        model.lock(p, tmp_path, n=6, f_ref=50e6, t_en=30e-9, t_stop=1e-6)


def test_bad_parameter_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.lock(dict(P, c2=-1e-12), tmp_path, n=6, f_ref=50e6, t_en=30e-9, t_stop=1e-6)
