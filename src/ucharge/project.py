# ------------------------------------------------------------------------------------------------------------
# project.py  Library names, cell lists, build paths and setups
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from pathlib import Path

from . import UchargeError
from .cell import load_cell
from .characterize import Setup, stage_extracted, stage_plain
from .kit import CORNERS, Kit
from .models import stage_models

KIT_TAG = "sky130hd"


def lib_name(netlist: str, corner: str) -> str:
    return f"ucharge_{KIT_TAG}_{netlist}_{corner}"


def config_path(netlist: str, release: bool = False) -> Path:
    """The signoff configuration of a netlist kind, the CI sample's or the release's."""
    if not release:
        return Path(f"signoff/{KIT_TAG}_{netlist}.toml")
    return Path(f"signoff/{KIT_TAG}_release" + ("" if netlist == "plain" else f"_{netlist}") + ".toml")


def config_cells(netlist: str, release: bool = False) -> list[str]:
    """The cells of a signoff configuration, the one list that the build and signoff read."""
    p = config_path(netlist, release)
    try:
        d = tomllib.loads(p.read_text())
    except FileNotFoundError:
        raise UchargeError(f"{p} not found (run from the project's root)") from None
    cells = d.get("library", {}).get("cells")
    if not cells:
        raise UchargeError(f"{p}: [library] cells is empty or missing")
    return cells


def library_cells(netlist: str, release: bool = False) -> list[str]:
    """The cells of the configuration whose descriptions do not leave them out of this netlist kind's library."""
    # A cell left out stays in the configuration, so that signoff's `present` check names it.
    cells = [c for c in config_cells(netlist, release) if netlist not in load_cell(c).raw.get("left_out", {})]
    if not cells:
        raise UchargeError(f"every cell of the {netlist} configuration is left out of its library")
    return cells


def paths(netlist: str, corner: str, release: bool = False) -> dict:
    """Where a build goes; `sample` is the committed Liberty that the build must equal."""
    name = lib_name(netlist, corner)
    # The release (every constraint table) has run folders of its own, so that `make release` starts from an
    # empty cache.
    top, committed = (Path("build/release"), Path("liberty/release")) if release else (Path("build"), Path("liberty"))
    sample = committed / f"{name}.lib"
    return {
        "name": name,
        "results": top / "results" / name,
        "liberty": top / "liberty" / f"{name}.lib",
        "pulses": top / "pulses" / f"{name}.csv",
        "runs": top / "runs",
        "sample": sample,
        # constraint search starts: the release's own sample first, then the CI sample
        "samples": [sample] + ([Path("liberty") / f"{name}.lib"] if release else []),
    }


def setup_for(kit: Kit, netlist: str, corner: str, cell: str) -> Setup:
    c = CORNERS[corner]
    header = kit.header(corner)
    if netlist == "plain":
        net = stage_plain(kit, cell, Path("build/netlists/plain"))
    elif netlist == "extracted":
        net = stage_extracted(cell)
    else:
        raise UchargeError(f"netlist kind {netlist!r}: plain or extracted")
    models = stage_models(kit.models_lib, c["process"], [net], Path("build/models"))
    return Setup(header=header, corner=corner, process=c["process"], vdd=c["vdd"], temp=c["temp"], netlist=net,
                 models_lib=str(kit.models_lib), models_file=str(models.resolve()))
