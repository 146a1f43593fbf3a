# ------------------------------------------------------------------------------------------------
# modes: the lock at every divide ratio and pump code, and relock after disturbances
# ------------------------------------------------------------------------------------------------
"""Mode runs outside CI (make modes, make relock): signoff's lock bench on the extracted macro."""
from __future__ import annotations

import argparse
import datetime
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from heipl import kit, loopbench

ROOT = kit.ROOT
OUT = ROOT / "build" / "modes"
DOC = ROOT / "docs" / "modes.md"
CONFIG = "signoff/heipl.toml"
CORNERS = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_125"]
MAIN = (6, loopbench.CODE)
T_RECORD = 3.5e-6           # the record of a mode run: 0.7 us past the lock bench's, for slow codes
T_RECORD_CODE1 = 5.0e-6     # code 1 slews 31 pF at 10 uA for about 2.9 us before it can lock
LOCK_LIMIT_US = 3.0         # the specification's lock time (at N = 6, code 4)
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.eE+-]+)$")


def mode_cases() -> list[dict]:
    """Every ratio but 6 at its recommended code at every corner; every code but 4 at N = 6, tt."""
    cases = [dict(kind="ratio", n=n, code=c, corner=k, disturb="none")
             for n, c in sorted(loopbench.RECOMMENDED.items()) if n != MAIN[0] for k in CORNERS]
    cases += [dict(kind="code", n=MAIN[0], code=c, corner=CORNERS[0], disturb="none")
              for c in loopbench.CODES if c != MAIN[1]]
    return cases


def relock_cases() -> list[dict]:
    """en low and the reference stopped at tt and ss; N 6 -> 5 -> 6 and code 4 -> 0 -> 4 at tt."""
    cases = [dict(kind="relock", n=MAIN[0], code=MAIN[1], corner=k, disturb=d)
             for d in ("en", "ref") for k in CORNERS[:2]]
    cases += [dict(kind="relock", n=MAIN[0], code=MAIN[1], corner=CORNERS[0], disturb=d)
              for d in ("n", "code")]
    return cases


def case_name(c: dict) -> str:
    return f"{c['corner']}_n{c['n']}_c{c['code']}" + ("" if c["disturb"] == "none" else f"_{c['disturb']}")


def run_case(c: dict) -> dict:
    """One signoff sim of the lock bench; the bench's figures and lines from its command log."""
    name = case_name(c)
    out = OUT / name
    t_rec = T_RECORD_CODE1 if c["code"] == 1 else T_RECORD
    cmd = ["signoff", "sim", "-j", "1", "-D", f"n={c['n']}", "-D", f"code={c['code']}",
           "-D", f"disturb={c['disturb']}", "-D", "model=off", "-D", f"tstop={t_rec:.3g}",
           CONFIG, "lock", "--corner", c["corner"], "--out", str(out)]
    t0 = time.monotonic()
    with open(OUT / f"{name}.log", "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    res = dict(c, name=name, command=" ".join(cmd), exit=rc, minutes=(time.monotonic() - t0) / 60,
               record_us=t_rec * 1e6, figures={}, lines=[])
    clog = out / "spec" / "lock" / c["corner"] / "command.log"
    if not clog.exists():
        res["error"] = f"no command log ({OUT / (name + '.log')})"
        return res
    for line in clog.read_text(errors="replace").splitlines():
        m = FIGURE.match(line.strip())
        if m:
            res["figures"][m.group(1)] = float(m.group(2))
        elif line.startswith("lock bench:") and "progress" not in line and "parameters" not in line:
            res["lines"].append(line.strip())
    if not res["figures"]:
        res["error"] = f"the bench printed no figure (see {clog})"
    print(f"modes: {name}: " + ", ".join(f"{k} {v:.4g}" for k, v in res["figures"].items())
          + f" ({res['minutes']:.1f} min)", flush=True)
    return res


def run_all(which: str, jobs: int) -> list[dict]:
    OUT.mkdir(parents=True, exist_ok=True)
    cases = mode_cases() if which == "modes" else relock_cases()
    # the longest records first, so that the tail of the run is short
    cases.sort(key=lambda c: (c["disturb"] == "none", c["code"] != 1, c["corner"] != "ss_1v62_m40"))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(run_case, cases))
    return results


# ---- every pair's margin, from the loop bench's files of a signoff run ----

def margins(loop_dir: Path) -> dict:
    """{(code, n): {corner: (fc_hz, pm_deg)}} for every code and ratio, from the loop bench's
    files at each corner (its Z(s) and Icp at every code, Kvco from its fine VCO run)."""
    out: dict = {}
    for corner in CORNERS:
        _, kv, acs, icps = loopbench.read_runs(loop_dir / corner, kit.corners()[corner]["vdd"])
        for code in loopbench.CODES:
            for n in sorted(loopbench.RECOMMENDED):
                out.setdefault((code, n), {})[corner] = loopbench.margin(acs[code], icps[code], kv, n)
    return out


# ---- docs/modes.md ----

def _state() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def _fmt(res: dict, key: str, digits: int = 3) -> str:
    v = res["figures"].get(key)
    return "—" if v is None else f"{v:.{digits}g}"


def _verdict(res: dict) -> str:
    if "error" in res:
        return f"failed: {res['error']}"
    if res["exit"] not in (0, 1):
        return f"failed: signoff sim exit {res['exit']}"
    if res["disturb"] == "none":
        t = res["figures"].get("lock_time_us")
        if t is None:
            return f"no lock in the {res['record_us']:g} µs record"
        return "locks" if t <= LOCK_LIMIT_US else f"locks, after the specification's {LOCK_LIMIT_US:g} µs"
    missing = [l.replace("lock bench: ", "") for l in res["lines"] if "no lock in this segment" in l]
    return "; ".join(missing) if missing else "locks and relocks"


def render(modes: dict | None, relock: dict | None, loop: dict | None = None) -> str:
    L = ["# Modes and relock", "",
         "Generated by `make modes` and `make relock` (`python3 -m heipl.modes`); do not edit: rerun "
         "them. Each row is signoff's `lock` bench (`signoff sim signoff/heipl.toml lock`, the whole "
         "macro with every drawn leaf extracted) at one corner, with the divide ratio, pump code and "
         "disturbance set by `-D` and the real-number model left out; the reference is 300 MHz / N. "
         "Lock and relock are judged by the lock definition (16 consecutive reference cycles with "
         "the output within 0.5 % and the phase error under 100 ps, to the end of the record or of "
         "the segment). Run folders: build/modes/NAME/.", ""]
    if modes is None:
        L += ["## Divide ratios and pump codes", "", "Not run yet (`make modes`).", ""]
    else:
        L += ["## Divide ratios and pump codes", "",
              f"`make modes` on {modes['state']}, started {modes['started']}, "
              f"{modes['jobs']} runs at a time. Every ratio at its recommended code at every corner; "
              f"every code at N = 6, tt (code 4 at N = 6 is the specification's row, in CI). "
              f"Records: {T_RECORD * 1e6:g} µs, {T_RECORD_CODE1 * 1e6:g} µs at code 1.", "",
              "| N | reference | code | corner | lock (µs) | acquisition (µs) | static phase offset (ps) "
              "| time points | result |", "|---|---|---|---|---|---|---|---|---|"]
        order = lambda r: (r["kind"] != "ratio", r["n"], loopbench.CODES.index(r["code"]),
                           CORNERS.index(r["corner"]))
        for r in sorted(modes["results"], key=order):
            L.append(f"| {r['n']} | {300 / r['n']:.4g} MHz | {r['code']} | {r['corner']} | "
                     f"{_fmt(r, 'lock_time_us')} | {_fmt(r, 'acquisition_us')} | {_fmt(r, 'spo_ps')} | "
                     f"{_fmt(r, 'time_points', 6)} | {_verdict(r)} |")
        L.append("")
    if loop is not None:
        pm = loop["pm"]
        L += ["## Phase margin of every code and ratio", "",
              f"From the loop bench's files of {loop['what']} (its AC and pump runs at every code "
              "on the extracted leaves, Kvco from its fine VCO run; heipl.loopbench.margin): the "
              "lowest margin over the three corners, and the corner. The row loop_pm_modes holds "
              "every code at N = 6 and each ratio at its recommended code (marked *).", "",
              "| code | " + " | ".join(f"N = {n}" for n in sorted(loopbench.RECOMMENDED)) + " |",
              "|---" * (1 + len(loopbench.RECOMMENDED)) + "|"]
        for code in loopbench.CODES:
            cells = []
            for n in sorted(loopbench.RECOMMENDED):
                by = pm[(code, n)]
                worst = min(by, key=lambda k: by[k][1])
                star = "*" if loopbench.RECOMMENDED[n] == code or n == MAIN[0] else ""
                cells.append(f"{by[worst][1]:.1f}° {worst.split('_')[0]}{star}")
            L.append(f"| {code} | " + " | ".join(cells) + " |")
        L.append("")
    if relock is None:
        L += ["## Relock", "", "Not run yet (`make relock`).", ""]
    else:
        L += ["## Relock", "",
              f"`make relock` on {relock['state']}, started {relock['started']}, "
              f"{relock['jobs']} runs at a time. N = 6 at 50 MHz, code 4. The first lock counts from "
              f"enable; a relock from the end of its disturbance: en high again or the reference's "
              f"first edge after 1 µs without one (both from 2.6 µs); N or the code switched at 2.6 µs "
              f"and back at 5.1 µs. The macro has no lock pin yet.", "",
              "| disturbance | corner | first lock (µs) | relock (µs) | relock back (µs) | result |",
              "|---|---|---|---|---|---|"]
        words = {"en": "en low for 1 µs", "ref": "reference stopped for 1 µs",
                 "n": "N 6 → 5 → 6", "code": "code 4 → 0 → 4"}
        for r in sorted(relock["results"], key=lambda r: (list(words).index(r["disturb"]),
                                                            CORNERS.index(r["corner"]))):
            one = "relock_us" if r["disturb"] in ("en", "ref") else "relock1_us"
            two = "—" if r["disturb"] in ("en", "ref") else _fmt(r, "relock2_us")
            L.append(f"| {words[r['disturb']]} | {r['corner']} | {_fmt(r, 'lock_time_us')} | "
                     f"{_fmt(r, one)} | {two} | {_verdict(r)} |")
        L.append("")
    return "\n".join(L)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("which", choices=("modes", "relock", "doc"))
    ap.add_argument("--jobs", type=int, default=4, help="signoff runs at once (one core each)")
    ap.add_argument("--loop", default=str(ROOT / "build" / "signoff" / "heipl" / "spec" / "loop"),
                    help="the loop bench's folder of a signoff run, for every pair's margin")
    ap.add_argument("--loop-what", default="the last signoff run of signoff/heipl.toml",
                    help="what made that run, for the text")
    args = ap.parse_args()
    store = {w: OUT / f"{w}.json" for w in ("modes", "relock")}
    if args.which != "doc":
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        state = _state()
        results = run_all(args.which, args.jobs)
        store[args.which].write_text(json.dumps(dict(state=state, started=started, jobs=args.jobs,
                                                     results=results), indent=1))
    data = {w: json.loads(p.read_text()) if p.exists() else None for w, p in store.items()}
    loop = None
    if Path(args.loop).is_dir():
        try:
            loop = {"pm": margins(Path(args.loop)), "what": args.loop_what}
        except (loopbench.LoopError, OSError, ValueError) as e:
            print(f"modes: every pair's margin: {e}", file=sys.stderr)
            return 1
    else:
        print(f"modes: {args.loop} is not a folder: every pair's margin left out", file=sys.stderr)
    DOC.write_text(render(data["modes"], data["relock"], loop))
    print(f"modes: wrote {DOC.relative_to(ROOT)}")
    failed = [r["name"] for d in data.values() if d for r in d["results"] if _verdict(r).startswith("failed")]
    if failed:
        print("modes: runs that failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
