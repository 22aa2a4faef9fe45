# ------------------------------------------------------------------------------------------------------------
# libread.py  Power and constraint tables read from Liberty
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from . import UchargeError
from .kit import _parse, cut_group, find_groups, group_to_dict, parse_unit
from .nldm import lookup1, lookup2

POWER_TABLES     = ("rise_power", "fall_power")
CONSTRAINT_KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "min_pulse_width", "recovery_rising",
                    "removal_rising")
_CELL_START      = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


# ------------------------------------------------------------------------------------------------------------
# Header and tables
# ------------------------------------------------------------------------------------------------------------


def _header(text: str, path: str) -> dict:
    """Library name, units and table templates of the header (the text before the first cell group)."""
    m = _CELL_START.search(text)
    head = text if m is None else text[: m.start()] + "\n}\n"
    tree = group_to_dict(_parse(head, path), path)
    attrs = tree["attributes"]

    def unit(name: str) -> str:
        if name not in attrs:
            raise UchargeError(f"{path}: library header has no '{name}'; expected one")
        return attrs[name]

    cap = unit("capacitive_load_unit")
    if (not isinstance(cap, list) or len(cap) != 2 or isinstance(cap[0], bool)
            or not isinstance(cap[0], (int, float)) or not isinstance(cap[1], str)):
        raise UchargeError(f"{path}: capacitive_load_unit is '{cap}'; expected (number, \"unit\")")
    cap_scale = float(cap[0]) * parse_unit(cap[1], "capacitance", f"{path}: capacitive_load_unit")
    volt_scale = parse_unit(unit("voltage_unit"), "voltage", f"{path}: voltage_unit")
    time_scale = parse_unit(unit("time_unit"), "time", f"{path}: time_unit")
    templates = {}
    for g in tree["groups"]:
        if g["group"] in ("lu_table_template", "power_lut_template") and g["args"]:
            variables = []
            for k in (1, 2, 3):
                v = g["attributes"].get(f"variable_{k}")
                if v is None:
                    break
                variables.append(str(v))
            templates[str(g["args"][0])] = variables
    return {
        "library": str(tree["args"][0]),
        "energy_scale_j": volt_scale * volt_scale * cap_scale,
        "time_scale_s": time_scale,
        "cap_scale_f": cap_scale,
        "templates": templates,
    }


# A table is read in the file's units: index_1 and index_2 as 1-D arrays (index_2 None for a 1-D table), values
# 1-D or 2-D with rows along index_1.
def _table(g: dict, where: str) -> dict:
    template = str(g["args"][0]) if g["args"] else ""
    attrs = g["attributes"]
    for name in ("index_1", "values"):
        if name not in attrs:
            raise UchargeError(f"{where}: {g['group']} has no {name}; expected the table's own {name}")
        if isinstance(attrs[name], list):
            raise UchargeError(f"{where}: {g['group']} has {name} more than once; expected one")
    i1 = np.asarray(attrs["index_1"], dtype=float)
    i2 = attrs.get("index_2")
    if isinstance(i2, list):
        raise UchargeError(f"{where}: {g['group']} has index_2 more than once; expected one")
    values = np.asarray(attrs["values"], dtype=float)
    if i2 is None:
        if values.ndim != 1 or values.size != i1.size:
            raise UchargeError(f"{where}: {g['group']} values have shape {values.shape}; expected ({i1.size},) "
                               f"from index_1")
    else:
        i2 = np.asarray(i2, dtype=float)
        if values.ndim == 1 and 1 in (i1.size, i2.size) and values.size == i1.size * i2.size:
            values = values.reshape(i1.size, i2.size)
        if values.shape != (i1.size, i2.size):
            raise UchargeError(f"{where}: {g['group']} values have shape {values.shape}; expected "
                               f"({i1.size}, {i2.size}) from index_1 and index_2")
    for name, axis in (("index_1", i1), ("index_2", i2)):
        if axis is not None and axis.size > 1 and not np.all(np.diff(axis) > 0):
            raise UchargeError(f"{where}: {g['group']} {name} does not increase: {axis.tolist()}")
    return {"template": template, "index_1": i1, "index_2": i2, "values": values}


# ------------------------------------------------------------------------------------------------------------
# Power tables
# ------------------------------------------------------------------------------------------------------------


def cell_power(tree: dict, source: str, header: dict) -> dict:
    """The power of read_cell_power from a cell group in group_to_dict form and its file's header figures."""
    if tree.get("group") != "cell" or not tree.get("args"):
        raise UchargeError(f"{source}: expected a cell group")
    name = str(tree["args"][0])
    pins: dict[str, dict] = {}
    inputs, outputs = [], []
    for p in find_groups(tree, "pin"):
        if not p["args"]:
            raise UchargeError(f"{source}: cell {name} has a pin group without a name")
        pin = str(p["args"][0])
        where = f"{source}: cell {name} pin {pin}"
        if pin in pins:
            raise UchargeError(f"{where}: the pin is written twice; expected one pin group")
        direction = p["attributes"].get("direction")
        if direction not in ("input", "output", "inout", "internal"):
            raise UchargeError(f"{where}: direction is {direction!r}; expected input, output, inout or internal")
        groups = []
        for k, g in enumerate(find_groups(p, "internal_power")):
            gwhere = f"{where} internal_power #{k + 1}"
            attrs = g["attributes"]
            for a in ("when", "related_pin", "related_pg_pin"):
                if isinstance(attrs.get(a), list):
                    raise UchargeError(f"{gwhere}: '{a}' is written more than once; expected one")
            entry = {
                "when": attrs.get("when"),
                "related_pin": attrs.get("related_pin"),
                "related_pg_pin": attrs.get("related_pg_pin"),
            }
            for kind in POWER_TABLES:
                tables = [t for t in g["groups"] if t["group"] == kind]
                if len(tables) > 1:
                    raise UchargeError(f"{gwhere}: {len(tables)} {kind} tables; expected at most one")
                entry[kind] = _table(tables[0], gwhere) if tables else None
            if entry["rise_power"] is None and entry["fall_power"] is None:
                raise UchargeError(f"{gwhere}: neither rise_power nor fall_power; expected at least one table")
            if direction == "output" and not entry["related_pin"]:
                raise UchargeError(f"{gwhere}: output power group without related_pin; expected one")
            groups.append(entry)
        pins[pin] = {"direction": direction, "groups": groups}
        (inputs if direction == "input" else outputs if direction == "output" else []).append(pin)
    if not pins:
        raise UchargeError(f"{source}: cell {name} has no pin groups")
    return {"path": source, "cell": name, **header, "inputs": inputs, "outputs": outputs, "pins": pins}


def read_cell_power(lib_path: str | os.PathLike, cell: str) -> dict:
    """The internal power of `cell` (full Liberty name) in a Liberty file, with its units and templates."""
    tree, header = cell_tree(lib_path, cell)
    return cell_power(tree, str(lib_path), header)


def cell_tree(lib_path: str | os.PathLike, cell: str) -> tuple[dict, dict]:
    """The group tree of ``cell`` cut out of the Liberty file ``lib_path``, and the file's header figures."""
    path = Path(lib_path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise UchargeError(f"{path}: cannot read ({exc}); expected a Liberty file") from exc
    header = _header(text, str(path))
    group_text = cut_group(text, "cell", cell, str(path))
    lib = _parse(f'library ("{header["library"]}") {{\n{group_text}\n}}\n', f"{path} (cell {cell})")
    cells = lib.get_groups("cell")
    if len(cells) != 1:
        raise UchargeError(f"{path}: cell group '{cell}' did not parse as one cell")
    tree = group_to_dict(cells[0], str(path))
    if str(tree["args"][0]) != cell:
        raise UchargeError(f"{path}: cut out cell '{tree['args'][0]}'; expected '{cell}'")
    return tree, header


SCALAR = "scalar"  # template of a table of one value


def take_scalars(tree: dict, where: str) -> list[dict]:
    """Take the scalar power tables out of a cell group in place and return them."""
    out = []
    for p in tree["groups"]:
        if p["group"] != "pin" or not p["args"]:
            continue
        pin = str(p["args"][0])
        kept_groups = []
        for g in p["groups"]:
            if g["group"] != "internal_power":
                kept_groups.append(g)
                continue
            kept = []
            for t in g["groups"]:
                if t["group"] in ("rise_power", "fall_power") and t["args"] and str(t["args"][0]) == SCALAR:
                    at = f"{where}: pin {pin} {t['group']} ({SCALAR})"
                    if any(k in t["attributes"] for k in ("index_1", "index_2", "index_3")):
                        raise UchargeError(f"{at}: holds an index; expected a scalar table of one value")
                    values = t["attributes"].get("values")
                    if values is None or isinstance(values, list) or np.asarray(values).size != 1:
                        raise UchargeError(f"{at}: expected one 'values' of one number")
                    out.append({"pin": pin, "related_pin": g["attributes"].get("related_pin"),
                                "when": g["attributes"].get("when"), "edge": t["group"].split("_")[0],
                                "value": float(np.asarray(values).ravel()[0])})
                else:
                    kept.append(t)
            if any(t["group"] in ("rise_power", "fall_power") for t in kept):
                kept_groups.append({**g, "groups": kept})
        p["groups"] = kept_groups
    return out


# ------------------------------------------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------------------------------------------


def read_constraints(lib_path: str, cell: str) -> dict:
    """(kind, pin, related, edge) -> table {index_1, index_2, values} in the file's units, with the time scale."""
    text = Path(lib_path).read_text()
    header = _header(text, str(lib_path))  # checks the header and gives the time scale
    group = group_to_dict(parse_liberty(cut_group(text, "cell", cell, lib_path)), lib_path)
    out = {}
    for pin in find_groups(group, "pin"):
        for tg in find_groups(pin, "timing"):
            kind = tg["attributes"].get("timing_type")
            if kind not in CONSTRAINT_KINDS:
                continue
            rel = tg["attributes"].get("related_pin")
            for edge in ("rise", "fall"):
                for t in find_groups(tg, f"{edge}_constraint"):
                    a = t["attributes"]
                    if "index_1" not in a or "values" not in a:
                        raise UchargeError(f"{lib_path}: {cell} pin {pin['args'][0]} {kind} {edge}: no index or values")
                    where = f"{lib_path}: {cell} pin {pin['args'][0]} {kind} {edge}_constraint"
                    try:
                        idx_1 = [float(x) for x in np.asarray(a["index_1"]).ravel()]
                        idx_2 = [float(x) for x in np.asarray(a["index_2"]).ravel()] if "index_2" in a else None
                        vals = np.asarray(a["values"], dtype=float)
                    except (TypeError, ValueError) as e:
                        raise UchargeError(f"{where}: index or values not numbers ({e})") from None
                    shape = (len(idx_1),) if idx_2 is None else (len(idx_1), len(idx_2))
                    if vals.size != int(np.prod(shape)) or (idx_2 is not None and vals.ndim == 2
                                                             and vals.shape != shape):
                        raise UchargeError(f"{where}: {vals.size} values for an index of {shape}; expected "
                                           f"{int(np.prod(shape))}")
                    out[(kind, pin["args"][0], rel, edge)] = {"index_1": idx_1, "index_2": idx_2,
                                                              "values": vals.reshape(shape).tolist()}
    if not out:
        raise UchargeError(f"{lib_path}: {cell} has no constraint table")
    return {"tables": out, "time_scale_s": header["time_scale_s"]}


def table_value(t: dict, scale: float, x: float, y: float | None) -> float:
    """The table's value at x (and y); `scale` converts the table's units to those of x, y and the result."""
    vals = np.asarray(t["values"], dtype=float)
    if t["index_2"] is None:
        return float(lookup1(t["index_1"], vals.ravel(), x / scale)) * scale
    return float(lookup2(t["index_1"], t["index_2"], vals, x / scale, y / scale)) * scale
