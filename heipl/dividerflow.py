# ------------------------------------------------------------------------------------------------
# dividerflow: the feedback divider through ORFS's stock flow on sky130hd, and its final timing
# ------------------------------------------------------------------------------------------------
"""divider_flow bench: rtl/divider.sv through the kit's stock OpenROAD flow (ORFS, sky130hd).

Two flows from the same RTL and constraints (flow/divider/config.mk, divider.sdc), one at
330 MHz and one at 500 MHz (the ring's ceiling), each repairing at the slow (ss_100C_1v60 and
ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty, then the flow's KLayout DRC on its GDS. Then,
on each routed layout with its extracted parasitics, one openroad session for each Liberty
(ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95) with the SDC's 5 % derate (flow/divider/timing.tcl),
and the power of the 330 MHz layout at 300 MHz with the typical Liberty (tt_025C_1v80;
activity at N = 6, stated in timing.tcl).

Prints, as `name = number`:
  route_violations     violations left by the detailed router and found by the flow's KLayout
                       DRC on the final GDS, both layouts together
  setup_slack_ns       the worse of setup_slack_330_ns and setup_slack_fmax_ns
  setup_slack_330_ns   worst setup slack of the 330 MHz layout over the three Liberty files
  setup_slack_fmax_ns  the same for the 500 MHz layout
  hold_slack_ns        worst hold slack of both layouts over the three Liberty files
  power_mw             the 330 MHz layout at 300 MHz, typical Liberty
A failed step, a missing report or a number that can't be read: no figure for it, a message on
stderr, and exit 1 once the rest has run.

Work folder: $SIGNOFF_DIR/divider_flow/ when SIGNOFF_DIR is set (a signoff command bench),
else build/divider_flow/; it is emptied first. NUM_CORES (default 2) is the cores the bench
may use: with 2 or more, the two flows run side by side with half each; with 1, one after
the other. Standalone: python3 -m heipl.dividerflow (make divider-flow).
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow" / "divider"
FLOWS = {"330": 3.030, "500": 2.000}          # MHz label: clock period in ns
SLACK_LIBS = ["ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95"]
POWER_LIB, POWER_PERIOD_NS, POWER_LAYOUT = "tt_025C_1v80", 3.333, "330"
FLOW_TIMEOUT_S = 40 * 60
STA_TIMEOUT_S = 5 * 60

errors: list[str] = []


def fail(message: str) -> None:
    errors.append(message)
    print(f"divider_flow: {message}", file=sys.stderr)


def tail(path: Path, lines: int = 25) -> str:
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_flows(work: Path, env: dict, cores: int) -> dict[str, Path]:
    """Both ORFS flows; the results folder of each one that finished."""
    side_by_side = cores >= 2
    per_flow = max(1, cores // 2) if side_by_side else 1
    jobs = {}
    for mhz, period in FLOWS.items():
        log = work / f"flow_{mhz}.log"
        cmd = ["make", "-f", f"{env['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
               f"FLOW_VARIANT=mhz{mhz}", f"DIVIDER_PERIOD_NS={period:.3f}",
               f"NUM_CORES={per_flow}", "finish", "drc"]
        fh = open(log, "w")
        jobs[mhz] = (subprocess.Popen(cmd, cwd=work, env=env, stdout=fh,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                      start_new_session=True), fh, log)
        if not side_by_side:
            wait_flow(mhz, *jobs[mhz])
    done = {}
    for mhz, (proc, fh, log) in jobs.items():
        if wait_flow(mhz, proc, fh, log):
            done[mhz] = work / "results" / "sky130hd" / "divider" / f"mhz{mhz}"
    return done


def wait_flow(mhz: str, proc: subprocess.Popen, fh, log: Path) -> bool:
    if proc.returncode is None:
        try:
            proc.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)   # make and the tools it started
            proc.wait()
        fh.close()
        if proc.returncode != 0:
            fail(f"the {mhz} MHz flow failed (exit {proc.returncode}); {log}:\n{tail(log)}")
    return proc.returncode == 0


def route_violations(work: Path, mhz: str) -> int | None:
    """Violations left by the detailed router (its final report, each entry once, and the last
    count in its log) plus the flow's KLayout DRC count on the final GDS."""
    reports = work / "reports" / "sky130hd" / "divider" / f"mhz{mhz}"
    drt_report = reports / "5_route_drc.rpt"
    drt_log = work / "logs" / "sky130hd" / "divider" / f"mhz{mhz}" / "5_2_route.log"
    drc_count = reports / "6_drc_count.rpt"
    try:
        listed = sum(1 for line in drt_report.read_text().splitlines()
                     if line.lstrip().startswith("violation type:"))
        counts = re.findall(r"Number of violations = (\d+)", drt_log.read_text())
        drc = drc_count.read_text().strip()
        if not counts or not drc.isdigit():
            raise ValueError(f"no violation count in {drt_log} or {drc_count}")
    except (OSError, ValueError) as exc:
        fail(f"routing violations of the {mhz} MHz layout: {exc}")
        return None
    return max(listed, int(counts[-1])) + int(drc)


def sta(results: Path, lib: str, period: float, report: Path, env: dict,
        power: bool = False) -> dict[str, float]:
    """One openroad session of flow/divider/timing.tcl; the figures it printed."""
    libfile = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / \
        f"sky130_fd_sc_hd__{lib}.lib"
    run_env = dict(env, DIVIDER_ODB=str(results / "6_final.odb"),
                   DIVIDER_SPEF=str(results / "6_final.spef"), DIVIDER_LIB=str(libfile),
                   DIVIDER_SDC=str(FLOW_DIR / "divider.sdc"),
                   DIVIDER_PERIOD_NS=f"{period:.3f}", DIVIDER_REPORT=str(report),
                   DIVIDER_POWER="1" if power else "0")
    what = f"{'power' if power else 'timing'} of the {results.name} layout with {lib}"
    try:
        out = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                              str(FLOW_DIR / "timing.tcl")], env=run_env, cwd=report.parent,
                             capture_output=True, text=True, timeout=STA_TIMEOUT_S,
                             stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        fail(f"{what}: timed out")
        return {}
    report.with_suffix(".log").write_text(out.stdout + out.stderr)
    figures = {m.group(1): float(m.group(2)) for m in
               re.finditer(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", out.stdout, re.M)}
    wanted = ["power_mw"] if power else ["setup_slack_ns", "hold_slack_ns"]
    if out.returncode != 0 or any(w not in figures for w in wanted):
        fail(f"{what}: exit {out.returncode}, figures {figures}:\n"
             f"{(out.stdout + out.stderr)[-2000:]}")
        return {}
    return figures


def main() -> int:
    t0 = time.time()
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "divider_flow"
    else:
        work = ROOT / "build" / "divider_flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp",   # Yosys's abc can hang under a long TMPDIR
               FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    cores = int(os.environ.get("NUM_CORES", "2"))

    done = run_flows(work, env, cores)
    t_flow = time.time() - t0

    figures: dict[str, float] = {}
    violations = [route_violations(work, mhz) for mhz in done]
    if len(done) == len(FLOWS) and None not in violations:
        figures["route_violations"] = sum(violations)

    setup: dict[str, float] = {}
    hold: list[float] = []
    for mhz, results in done.items():
        slacks = [sta(results, lib, FLOWS[mhz], work / f"timing_{mhz}_{lib}.rpt", env)
                  for lib in SLACK_LIBS]
        if all(slacks):
            setup[mhz] = min(s["setup_slack_ns"] for s in slacks)
            hold.extend(s["hold_slack_ns"] for s in slacks)
    if "330" in setup:
        figures["setup_slack_330_ns"] = setup["330"]
    if "500" in setup:
        figures["setup_slack_fmax_ns"] = setup["500"]
    if len(setup) == len(FLOWS):
        figures["setup_slack_ns"] = min(setup.values())
        figures["hold_slack_ns"] = min(hold)
    if POWER_LAYOUT in done:
        power = sta(done[POWER_LAYOUT], POWER_LIB, POWER_PERIOD_NS,
                    work / f"power_{POWER_LAYOUT}_{POWER_LIB}.rpt", env, power=True)
        if power:
            figures["power_mw"] = power["power_mw"]

    for name in ["route_violations", "setup_slack_ns", "setup_slack_330_ns",
                 "setup_slack_fmax_ns", "hold_slack_ns", "power_mw"]:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"divider_flow: flows {t_flow:.0f} s, all {time.time() - t0:.0f} s, NUM_CORES={cores}, "
          f"work in {work}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
