"""The SKY130 kit seen from the project: corners from the locked limits and a model header for
ngspice runs made outside signoff (tables, `make lock` at an N that has no bench of its own).

Inside signoff, benches read $SIGNOFF_HEADER instead; this module only writes the same kind of
header (the kit's combined models for the corner's process, resistors and capacitors, the
temperature and the supply) for runs signoff does not make.
"""
from __future__ import annotations

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "heipl.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"


def corners() -> dict[str, dict]:
    """The corners of the specification's limits, by name."""
    with open(LIMITS, "rb") as fh:
        data = tomllib.load(fh)
    return {c["name"]: c for c in data["corner"]}


def header(corner: str) -> str:
    """Model header for one corner: process, resistor and capacitor corners, temperature, vdd."""
    c = corners()[corner]
    return header_for(corner, c["process"], c["temp"], c["vdd"], c.get("res", "nom"),
                      c.get("cap", "nom"))


def header_for(name: str, proc: str, temp: float, vdd: float, res: str = "nom",
               cap: str = "nom") -> str:
    """Model header for any combination the specification's ranges allow (make crossed):
    process tt/ss/ff/sf/fs, resistors and capacitors nom/high/low, temperature, supply."""
    rc = {"res": res, "cap": cap}
    res_tag = {"nom": "typical", "high": "high", "low": "low"}
    rescap = f"res_{res_tag[rc['res']]}__cap_{res_tag[rc['cap']]}"
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{proc}.spice",
        f".include {COMBINED}/continuous/parameters_res_{rc['res']}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{rc['cap']}.spice",
    ]
    for part in ("models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{proc}.spice",
        f".include {COMBINED}/corners/{proc}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


# the files of a leaf cell whose schematic is more than one file (signoff/heipl.toml's `schematic`)
CELL_FILES = {"cp": ["cp.spice", "cp_opamp.spice", "cp_buf.spice"],
              "vco": ["vco.spice", "v2i.spice", "ring.spice", "buf.spice"]}


def cells_netlist(cells: list[str], workdir: Path) -> Path:
    """The cells' schematics in one file, as signoff's $SIGNOFF_NETLIST would give them, for runs
    made outside signoff (make lock, the loop bench with --corner)."""
    parts = []
    for cell in cells:
        for f in CELL_FILES.get(cell, [f"{cell}.spice"]):
            parts.append((ROOT / "circuits" / f).read_text())
    path = workdir / "cells.spice"
    path.write_text("\n".join(parts))
    return path


class BenchSetupError(RuntimeError):
    """A command bench was started neither by signoff nor with a corner."""


def bench_inputs(cells: list[str], corner: str | None, workdir: Path
                 ) -> tuple[Path, Path, Path, float]:
    """(header, netlist, run folder, vdd) of a command bench.

    With a corner (a standalone run): the corner's model header and the cells' schematics, written
    into workdir. Without one: signoff's $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
    $SIGNOFF_VDD (the extracted pump where the configuration has its layout)."""
    if corner:
        workdir = workdir.resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        hdr = workdir / "header.spice"
        hdr.write_text(header(corner))
        return hdr, cells_netlist(cells, workdir), workdir, corners()[corner]["vdd"]
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as e:
        raise BenchSetupError(f"{e} is not set; give --corner to run outside signoff") from None
