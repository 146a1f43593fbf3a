"""Sizing tables: ngspice sweeps of the kit's 1.8 V devices and of a current-starved inverter.

For nfet_01v8, nfet_01v8_lvt and pfet_01v8, at each corner of the limits, a DC sweep of VGS at
|VDS| = VDD/2 for several channel lengths gives, per point:
    id_per_w_ua_um = ID / W                      (current density)
    gm_id          = gm / ID                     (1/V, inversion level)
    gm_gds         = gm / gds                    (intrinsic gain)
    ft_ghz         = gm / (2 pi Cgg)             (transit frequency)
    vth            = the model's threshold at that bias
A second table gives the delay of one current-starved inverter stage (the ring's stage) against
its starving current: tpd_ps = mean of the rising and falling delays into one like stage.

Usage: python3 -m heipl.tables OUTDIR   (one ngspice run a device and corner, one thread each)
"""
from __future__ import annotations

import csv
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from heipl import kit

W = 5.0                                 # um; wide enough that edge effects are small
LENGTHS = {"nfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
           "nfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0, 4.0],
           "pfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]}
STARVE_UA = [1, 2, 3, 5, 10, 20, 40, 80, 160, 320]


def ngspice(deck: str, workdir: Path) -> str:
    path = workdir / "run.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                         text=True, timeout=600)
    if res.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}")
    return res.stdout


def device_table(device: str, corner: str, workdir: Path) -> list[dict]:
    c = kit.corners()[corner]
    vdd = c["vdd"]
    sign = -1.0 if device.startswith("pfet") else 1.0
    rows = []
    for l in LENGTHS[device]:
        m = f"@m.x1.msky130_fd_pr__{device}"
        deck = f"""* {device} {corner} L={l}
{kit.header(corner)}
X1 d g 0 0 sky130_fd_pr__{device} w={W} l={l} ad={0.29*W:.3f} as={0.29*W:.3f} pd={2*(W+0.29):.3f} ps={2*(W+0.29):.3f}
vd d 0 {sign*vdd/2}
vg g 0 0
.control
set num_threads=1
save {m}[id] {m}[gm] {m}[gds] {m}[cgg] {m}[vth]
dc vg 0 {sign*vdd} {sign*0.05}
wrdata {workdir}/out.txt {m}[id] {m}[gm] {m}[gds] {m}[cgg] {m}[vth]
.endc
.end
"""
        ngspice(deck, workdir)
        # wrdata writes pairs (sweep, value) for each vector
        for line in (workdir / "out.txt").read_text().split("\n"):
            f = line.split()
            if len(f) < 10:
                continue
            vgs, i_d, gm, gds, cgg, vth = (float(f[0]), abs(float(f[1])), abs(float(f[3])),
                                           abs(float(f[5])), abs(float(f[7])), abs(float(f[9])))
            if i_d <= 0 or gds <= 0 or cgg <= 0:
                continue
            rows.append({"l_um": l, "vgs": round(abs(vgs), 3), "vds": round(vdd / 2, 3),
                         "id_per_w_ua_um": i_d / W * 1e6, "gm_id": gm / i_d,
                         "gm_gds": gm / gds, "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
                         "vth": vth})
    return rows


def csinv_table(corner: str, workdir: Path) -> list[dict]:
    """Delay of a current-starved inverter (n 1/0.15, p 2/0.15 inside 4/0.5 n and 8/0.5 p starving
    devices, as the ring's first cut), driving one like stage, against the starving current."""
    rows = []
    for i_ua in STARVE_UA:
        stage = ("XP{k}s sp{k} bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6\n"
                 "XP{k} {o} {i} sp{k} vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6\n"
                 "XN{k} {o} {i} sn{k} 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6\n"
                 "XN{k}s sn{k} bn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6\n")
        deck = f"""* current-starved inverter {corner} {i_ua} uA
{kit.header(corner)}
vsup vdd 0 {{vdd}}
* bias: diode devices like the starving ones carry the table's current
XPb bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
ipb bp 0 {i_ua}u
XNb bn bn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
inb vdd bn {i_ua}u
vin in 0 pulse(0 {{vdd}} 1n 30p 30p 5n 10n)
{stage.format(k=1, i='in', o='a')}
{stage.format(k=2, i='a', o='b')}
.meas tran tf trig v(in) val='vdd/2' rise=1 targ v(a) val='vdd/2' fall=1
.meas tran tr trig v(in) val='vdd/2' fall=1 targ v(a) val='vdd/2' rise=1
.control
set num_threads=1
tran 1p 12n
print tf tr
.endc
.end
"""
        out = ngspice(deck, workdir)
        vals = {}
        for line in out.split("\n"):
            f = line.replace("=", " ").split()
            if len(f) >= 2 and f[0] in ("tf", "tr"):
                try:
                    vals[f[0]] = float(f[1])
                except ValueError:
                    pass
        if set(vals) != {"tf", "tr"}:
            raise RuntimeError(f"csinv {corner} {i_ua} uA: a delay measure failed")
        tpd = (vals["tf"] + vals["tr"]) / 2
        rows.append({"i_starve_ua": i_ua, "tpd_ps": tpd * 1e12,
                     "ring3_mhz": 1 / (6 * tpd) / 1e6})
    return rows


def write(rows: list[dict], path: Path) -> None:
    if not rows:
        raise RuntimeError(f"{path.name}: no rows")
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})


def job(kind: str, corner: str, outdir: Path) -> str:
    with tempfile.TemporaryDirectory(prefix="heipl-tables-") as tmp:
        wd = Path(tmp)
        if kind == "csinv":
            write(csinv_table(corner, wd), outdir / f"csinv_{corner}.csv")
        else:
            write(device_table(kind, corner, wd), outdir / f"{kind}_{corner}.csv")
    return f"{kind} {corner}"


def main() -> int:
    outdir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    outdir.mkdir(parents=True, exist_ok=True)
    jobs = [(k, c) for c in kit.corners() for k in (*LENGTHS, "csinv")]
    with ThreadPoolExecutor(max_workers=4) as pool:
        for done in pool.map(lambda j: job(j[0], j[1], outdir), jobs):
            print(f"tables: {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
