# ------------------------------------------------------------------------------------------------
# spurbench: HEIPL reference spur on the real-number model
# ------------------------------------------------------------------------------------------------
"""Spur bench: the reference spur at the 50 MHz offset, on the loop's model, at one corner.

1. The model's parameters from this bench's own block runs (heipl.modelparams), the extracted pump
   in signoff: its net charge per cycle at zero phase error (PFD driving the pump, vctrl held at
   the lock voltage) and the reset pulse, its up and down currents at the lock voltage, Kvco, the
   V2I's pole and R1, C1, C2 at this corner, and the leakage of vctrl at 125 C (the corner's
   process and supply; the hot end of the range, where leakage is largest).
2. The model starts locked (vctrl at the lock voltage, the first reference edge on the ring's
   first rising edge), settles for 2 us, then records 200 reference cycles (4 us) of the ring's
   phase every 25 ps; every reference cycle of the record must pass the lock detector's test.
3. The spectrum of the ring's fundamental, cos(2 pi phase), over exactly those 200 cycles
   (heipl.spur): the sidebands at 300 MHz -+ 50 MHz relative to the carrier.

Prints ref_spur_dbc (the larger sideband), ref_spur_lower_dbc, ref_spur_upper_dbc, and the
parameters that set it: q_ovl_fc, i_leak_na, t_rst_ps, icp_mismatch_pct. Leaves spectrum.csv
(f_offset_hz,dbc within +-100 MHz of the carrier) for the datasheet. Any failed run: exit 1.

In signoff: a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
Standalone: python3 -m heipl.spurbench --corner tt_1v80_27 (schematic pump; `make spur` runs it in
signoff, on the extracted pump).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from heipl import kit, lockdetect, model, modelparams, spur

N = 6
F_REF = 50e6
LEAK_TEMP = 125.0        # C
T_SETTLE = 2e-6          # s, before the record
CYCLES = 200             # reference cycles in the record
T_SAMPLE = 25e-12        # s, the phase record's step (40 GS/s)
DT = 1e-12               # the model's step (model/pll_tb.sv)


def run(header: Path, netlist: Path, workdir: Path, vdd: float) -> dict[str, float]:
    p = modelparams.simulate(header, netlist, workdir, vdd, leak_temp=LEAK_TEMP,
                             log=lambda m: print(f"spur bench: {m}"))
    print("spur bench: model parameters: " + modelparams.describe(p), flush=True)
    t_ref = 1 / F_REF
    t_rec = CYCLES * t_ref
    # the ring starts at enable (one step in) with phase 0 and rises at phase 1/2: the first
    # reference edge there, so the loop starts at zero phase error
    t_ref0 = DT + 0.5 / p["f0"]
    rec = model.run(p, workdir, n=N, t_stop=T_SETTLE + t_rec + 1e-9, t_en=DT, t_ref0=t_ref0,
                    t_ref=t_ref, vctrl_init=p["v0"], phase_t0=T_SETTLE, phase_dt=T_SAMPLE,
                    tag="spur")
    # every reference cycle of the record locked
    lock = lockdetect.detect(rec.ref, rec.fb, rec.clk, N, F_REF, 0.0)
    inside = [c for c in lock.cycles if T_SETTLE <= c.t_fb <= T_SETTLE + t_rec]
    if len(inside) < CYCLES - 1 or not all(c.good for c in inside):
        bad = sum(not c.good for c in inside)
        raise spur.SpurError(f"spur bench: the model is not locked through the record "
                             f"({bad} of {len(inside)} cycles miss)")
    t, ph = spur.read_phase(workdir / "spur_phase.txt")
    m = int(round(t_rec / T_SAMPLE))
    if t.size < m:
        raise spur.SpurError(f"spur bench: the phase record has {t.size} samples, not {m}")
    t, ph = t[:m], ph[:m]
    y = np.cos(2 * np.pi * (ph - np.floor(ph)))
    sb = spur.sideband_dbc(t, y, N * F_REF, F_REF, min_cycles=CYCLES)
    f, pw = spur.spectrum(t, y)
    jc = int(np.argmax(pw))
    sel = np.abs(f - f[jc]) <= 100e6
    dbc = 10 * np.log10(np.maximum(pw[sel], 1e-300) / pw[jc])
    np.savetxt(workdir / "spectrum.csv", np.column_stack([f[sel] - f[jc], dbc]), delimiter=",",
               header="f_offset_hz,dbc", comments="", fmt="%.6e")
    return {
        "ref_spur_dbc": sb["spur_dbc"], "ref_spur_lower_dbc": sb["lower_dbc"],
        "ref_spur_upper_dbc": sb["upper_dbc"], "q_ovl_fc": p["q_ovl"] * 1e15,
        "i_leak_na": p["i_leak"] * 1e9, "t_rst_ps": p["t_rst"] * 1e12,
        "icp_mismatch_pct": (p["iup"] - p["idn"]) / ((p["iup"] + p["idn"]) / 2) * 100,
    }


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="standalone run at a corner of the limits")
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args()
    try:
        header, netlist, workdir, vdd = kit.bench_inputs(
            modelparams.CELLS, args.corner,
            Path(args.workdir or kit.ROOT / "build" / "spur" / str(args.corner)))
    except kit.BenchSetupError as e:
        print(f"spur bench: {e}", file=sys.stderr)
        return 2
    try:
        figs = run(header, netlist, workdir, vdd)
    except (modelparams.LoopError, model.ModelError, spur.SpurError, ValueError, OSError) as e:
        print(f"spur bench: {e}", file=sys.stderr)
        return 1
    for name, val in figs.items():
        print(f"{name} = {val:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
