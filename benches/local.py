# ==============================================================================
# local.py   Model header and netlist for runs outside signoff
# ==============================================================================

import os
import re
import tomllib
from pathlib import Path

import divider

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfxtp_1")
LEAVES = ("bias_ref", "trim_dac", "inject_bias", "ring_core", "out_buffer")
LIMITS = divider.ROOT / "signoff" / "klokvier.limits.toml"
CONFIGURATION = divider.ROOT / "signoff" / "klokvier.toml"
PASSIVE = {"nom": "typical", "high": "high", "low": "low"}


def corners():
    with open(LIMITS, "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


def options():
    """The simulator options that the sign-off gives every run."""
    with open(CONFIGURATION, "rb") as stream:
        return tomllib.load(stream)["spice"]["options"]


def header(corner):
    """The kit's model section of the corner, with its own resistor and capacitor corners."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {MODELS}/continuous/parameters_fet_{corner['process']}.spice",
             f".include {MODELS}/continuous/parameters_res_{res}.spice",
             f".include {MODELS}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {MODELS}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {MODELS}/corners/{corner['process']}.spice",
              f".include {MODELS}/corners/{corner['process']}/specialized_cells.spice",
              f".include {MODELS}/rescap/res_{PASSIVE[res]}__cap_{PASSIVE[cap]}.spice",
              f".include {MODELS}/rescap/res_{PASSIVE[res]}__cap_{PASSIVE[cap]}__lin.spice",
              f".option seed=1 {options()}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def netlist(core=None):
    """The leaf cells as netlisted by the build, and the kit cells of the bench.

    core, if given, is a netlist of ring_core (its extracted layout) that
    replaces the schematic's.
    """
    paths = {cell: divider.ROOT / "build" / "netlist" / f"{cell}.spice" for cell in LEAVES}
    if core is not None:
        paths["ring_core"] = Path(core)
    parts = [path.read_text() for path in paths.values()]
    kit = CELLS.read_text()
    for name in KIT_CELLS:
        match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", kit)
        if not match:
            raise FileNotFoundError(f"{name} is not in {CELLS}")
        parts.append(match[0])
    return "\n".join(parts) + "\n"


def setup(name, folder, core=None):
    """A Setup for corner name, with its header and netlist written into folder."""
    corner = corners()[name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header({"res": "nom", "cap": "nom"} | corner))
    (folder / "cells.spice").write_text(netlist(core))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return divider.Setup(folder / "header.spice", folder / "cells.spice", folder, corner["vdd"], name, corner["temp"])
