# ------------------------------------------------------------------------------------------------------------
# kit.py  Kit paths, corners, netlists, LEF areas and Liberty header
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import functools
import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString, Group, NameBitSelection, WithUnit

from . import UchargeError

# Only corners that the kit ships Liberty for and that this release characterises.
CORNERS = {"tt_025C_1v80": dict(process="tt", vdd=1.8, temp=25.0)}

# thresholds every header carries
THRESHOLD_NAMES = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
)

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

# base units (matched without case) and SI prefixes
_UNIT_BASE = {
    "time":               "s",
    "voltage":            "v",
    "current":            "a",
    "leakage_power":      "w",
    "pulling_resistance": "ohm",
    "capacitance":        "f",
}
_PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6}

_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise UchargeError(f"tool '{name}': not found on PATH ({os.environ.get('PATH', '')}); expected an executable")
    return path


def parse_unit(text: str, quantity: str, where: str = "") -> float:
    """SI factor of a Liberty unit string ('1ns' as time is 1e-9, 'pf' as capacitance 1e-12)."""
    if quantity not in _UNIT_BASE:
        raise UchargeError(f"{where}: unknown quantity '{quantity}'; expected one of {sorted(_UNIT_BASE)}")
    base = _UNIT_BASE[quantity]
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*", str(text))
    if m is None or not m.group(2).lower().endswith(base):
        raise UchargeError(f"{where}: {quantity} unit '{text}' is not a number, a prefix and '{base}'")
    prefix = m.group(2)[: len(m.group(2)) - len(base)]
    if prefix not in _PREFIX:
        prefix_lower = prefix.lower()
        if prefix_lower in _PREFIX and prefix_lower != "m":
            prefix = prefix_lower
        else:
            raise UchargeError(f"{where}: {quantity} unit '{text}' has unknown prefix '{prefix}'")
    number = float(m.group(1)) if m.group(1) else 1.0
    if not number > 0.0:
        raise UchargeError(f"{where}: {quantity} unit '{text}' has a factor that is not positive")
    return number * _PREFIX[prefix]


# ------------------------------------------------------------------------------------------------------------
# Liberty values
# ------------------------------------------------------------------------------------------------------------

def _plain(value: Any) -> Any:
    """liberty-parser value as plain Python (str, float, list), quotes removed."""
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, (ArithExpression, WithUnit, NameBitSelection)):
        return str(value)
    if isinstance(value, list):
        return [_plain(v) for v in value]
    return value


def _numbers(text: str, where: str) -> np.ndarray:
    """Quoted Liberty number list ('0.01, 0.02') as a 1-D float array."""
    try:
        arr = np.array([float(t) for t in str(text).replace("\\", " ").split(",")], dtype=float)
    except ValueError as exc:
        raise UchargeError(f"{where}: expected a list of numbers, found '{text}'") from exc
    if arr.size == 0 or not np.all(np.isfinite(arr)):
        raise UchargeError(f"{where}: expected finite numbers, found '{text}'")
    return arr


def _table_array(group: Group, name: str, where: str) -> np.ndarray:
    """index_N or values of a table group as a read-only float array (2-D where written as rows)."""
    raw = group.get_attributes(name)
    if len(raw) != 1 or not isinstance(raw[0], list) or not raw[0]:
        raise UchargeError(f"{where}: expected one '{name}' list, found {len(raw)}")
    rows = [_numbers(_plain(r), f"{where} {name}") for r in raw[0]]
    if len(rows) == 1:
        arr = rows[0]
    else:
        if len({r.size for r in rows}) != 1:
            raise UchargeError(f"{where}: rows of '{name}' differ in length")
        arr = np.vstack(rows)
    arr.flags.writeable = False
    return arr


def group_to_dict(group: Group, source: str = "") -> dict:
    """A parsed Liberty group as plain data; `source` (the file) starts every error message."""
    where = f"{source}: {group.group_name} ({', '.join(str(_plain(a)) for a in group.args)})"
    collected: dict[str, list] = {}
    for attr in group.attributes:
        if attr.name in ("index_1", "index_2", "index_3", "values"):
            value: Any = _table_array(group, attr.name, where)
        else:
            value = _plain(attr.value)
        collected.setdefault(attr.name, []).append(value)
    # an attribute written twice in one group keeps the list of its values
    return {
        "group": group.group_name,
        "args": [_plain(a) for a in group.args],
        "attributes": {name: (vals[0] if len(vals) == 1 else vals) for name, vals in collected.items()},
        "groups": [group_to_dict(g, source) for g in group.groups],
    }


def find_groups(tree: dict, kind: str, arg: str | None = None) -> list[dict]:
    """Child groups of a group_to_dict tree of one kind, optionally with first argument `arg`."""
    return [g for g in tree["groups"] if g["group"] == kind and (arg is None or (g["args"] and g["args"][0] == arg))]


# ------------------------------------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Header:
    """The library header of one shipped Liberty file (one corner)."""

    text: str   # library group as liberty-parser writes it, without its `library (...) {` line and last brace
    vdd: float
    temp: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    cap_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate: float
    driver_waveform: dict
    templates: dict[str, dict]
    library_name: str
    path: str = ""
    corner: str = ""

    def scale(self, quantity: str) -> float:
        """SI factor of the header's unit of a quantity of _UNIT_BASE (1e-9 for time_unit "1ns")."""
        if quantity == "capacitance":
            number, unit = self.cap_unit
            return number * parse_unit(unit, "capacitance", self.path)
        return parse_unit(getattr(self, f"{quantity}_unit"), quantity, self.path)

    @property
    def energy_scale(self) -> float:
        """SI factor (J) of a table energy, voltage unit squared times load unit (pJ for the kit)."""
        return self.scale("voltage") ** 2 * self.scale("capacitance")


# Cut before parsing: liberty-parser 0.0.29 took 5.0 s and 133 MB on the whole 12.8 MB tt Liberty of the kit,
# 0.03 s on the cut header.
def _cut_header(text: str) -> str:
    """The library group up to its first cell group, closed with a brace (the whole text if it has no cell)."""
    m = _CELL_START.search(text)
    if m is None:
        return text
    return text[: m.start()] + "\n}\n"


def _one(lib: Group, name: str, path: str) -> Any:
    values = lib.get_attributes(name)
    if len(values) != 1:
        raise UchargeError(f"{path}: library header has {len(values)} '{name}' attributes; expected exactly one")
    return values[0]


def _string(lib: Group, name: str, path: str) -> str:
    value = _plain(_one(lib, name, path))
    if not isinstance(value, str) or not value.strip():
        raise UchargeError(f"{path}: header attribute '{name}' is '{value}'; expected a non-empty string")
    return value


def _float(group: Group, name: str, path: str) -> float:
    value = _one(group, name, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UchargeError(f"{path}: header attribute '{name}' is '{value}'; expected a finite number")
    return float(value)


def _template(group: Group, path: str) -> dict:
    name = str(_plain(group.args[0])) if group.args else ""
    where = f"{path}: {group.group_name} ({name})"
    if not name:
        raise UchargeError(f"{where}: expected a template name")
    variables = []
    for k in (1, 2, 3):
        v = group.get_attributes(f"variable_{k}")
        if not v:
            break
        variables.append(str(_plain(v[0])))
    if not variables:
        raise UchargeError(f"{where}: expected variable_1")
    indices = []
    for k in range(1, len(variables) + 1):
        if not group.get_attributes(f"index_{k}"):
            raise UchargeError(f"{where}: expected index_{k} for variable_{k}")
        indices.append(_table_array(group, f"index_{k}", where))
    return {"kind": group.group_name, "variables": variables, "indices": indices}


def _parse(text: str, path: str) -> Group:
    try:
        lib = parse_liberty(text)
    except Exception as exc:  # liberty-parser raises its own and lark's errors
        raise UchargeError(f"{path}: not readable as a Liberty library ({type(exc).__name__}: {exc})") from exc
    if not isinstance(lib, Group) or lib.group_name != "library" or not lib.args:
        raise UchargeError(f"{path}: expected a 'library (NAME)' group at top level")
    return lib


def _build_header(text: str, path: str, corner: str) -> Header:
    if corner not in CORNERS:
        raise UchargeError(f"{path}: unknown corner '{corner}'; expected one of {sorted(CORNERS)}")
    lib = _parse(_cut_header(text), path)
    if lib.get_groups("cell"):
        raise UchargeError(f"{path}: header cut at the first cell group still holds a cell group")

    # units
    units = {name: _string(lib, name, path) for name in UNIT_ATTRIBUTES}
    quantity = {"time_unit": "time", "voltage_unit": "voltage", "current_unit": "current",
                "leakage_power_unit": "leakage_power", "pulling_resistance_unit": "pulling_resistance"}
    for name, unit in units.items():
        parse_unit(unit, quantity[name], f"{path}: {name}")

    cap = _plain(_one(lib, "capacitive_load_unit", path))
    if (not isinstance(cap, list) or len(cap) != 2 or isinstance(cap[0], bool)
            or not isinstance(cap[0], (int, float)) or not isinstance(cap[1], str)):
        raise UchargeError(f"{path}: capacitive_load_unit is '{cap}'; expected (number, \"unit\")")
    cap_unit = (float(cap[0]), cap[1])
    parse_unit(cap_unit[1], "capacitance", f"{path}: capacitive_load_unit")

    # nominal and operating conditions
    vdd = _float(lib, "nom_voltage", path)
    temp = _float(lib, "nom_temperature", path)
    _float(lib, "nom_process", path)

    op_name = _string(lib, "default_operating_conditions", path)
    ops = lib.get_groups("operating_conditions", op_name)
    if len(ops) != 1:
        raise UchargeError(f"{path}: expected one operating_conditions (\"{op_name}\") group, found {len(ops)}")
    op_vdd = _float(ops[0], "voltage", f"{path}: operating_conditions ({op_name})")
    op_temp = _float(ops[0], "temperature", f"{path}: operating_conditions ({op_name})")
    if abs(op_vdd - vdd) > 1e-9 or abs(op_temp - temp) > 1e-9:
        raise UchargeError(f"{path}: operating_conditions ({op_name}) voltage {op_vdd} / temperature {op_temp} "
                           f"differ from nom_voltage {vdd} / nom_temperature {temp}")
    want = CORNERS[corner]
    if abs(want["vdd"] - vdd) > 1e-9 or abs(want["temp"] - temp) > 1e-9:
        raise UchargeError(f"{path}: nom_voltage {vdd} / nom_temperature {temp}; expected corner {corner} "
                           f"({want['vdd']} V, {want['temp']} C)")

    # thresholds and derating
    thresholds = {a.name: None for a in lib.attributes if "_threshold_pct_" in a.name}
    for name in THRESHOLD_NAMES:
        if name not in thresholds:
            raise UchargeError(f"{path}: library header has no '{name}' attribute; expected a percentage")
    for name in thresholds:
        value = _float(lib, name, path)
        if not 0.0 <= value <= 100.0:
            raise UchargeError(f"{path}: {name} is {value}; expected a percentage from 0 to 100")
        thresholds[name] = value

    slew_derate = _float(lib, "slew_derate_from_library", path)
    if not 0.0 < slew_derate <= 1.0:
        raise UchargeError(f"{path}: slew_derate_from_library is {slew_derate}; expected a value in (0, 1]")

    # driver waveform
    waves = lib.get_groups("normalized_driver_waveform")
    if len(waves) != 1:
        raise UchargeError(f"{path}: expected one normalized_driver_waveform group, found {len(waves)}")
    wave = waves[0]
    where = f"{path}: normalized_driver_waveform"
    driver_waveform = {
        "template": str(_plain(wave.args[0])) if wave.args else "",
        "name": str(_plain(wave.get_attributes("driver_waveform_name")[0])) if wave.get_attributes(
            "driver_waveform_name") else "",
        "index_1": _table_array(wave, "index_1", where),
        "index_2": _table_array(wave, "index_2", where),
        "values": _table_array(wave, "values", where),
    }
    shape = (driver_waveform["index_1"].size, driver_waveform["index_2"].size)
    if driver_waveform["values"].ndim != 2 or driver_waveform["values"].shape != shape:
        raise UchargeError(f"{where}: values have shape {driver_waveform['values'].shape}; expected {shape}")

    # table templates
    templates: dict[str, dict] = {}
    for kind in ("lu_table_template", "power_lut_template"):
        groups = lib.get_groups(kind)
        if not groups:
            raise UchargeError(f"{path}: library header has no '{kind}' group")
        for g in groups:
            t = _template(g, path)
            name = str(_plain(g.args[0]))
            if name in templates:
                raise UchargeError(f"{path}: template '{name}' is defined twice; expected one definition")
            templates[name] = t
    if driver_waveform["template"] not in templates:
        raise UchargeError(f"{where}: template '{driver_waveform['template']}' is not defined in the header")

    # liberty-parser writes numbers outside quotes in shortest form (1.8000000000 as 1.8) and drops comments;
    # quoted tables are kept verbatim, so no value changes.
    lines = str(lib).split("\n")
    if not lines[0].startswith("library") or lines[-1] != "}":
        raise UchargeError(f"{path}: liberty-parser wrote the header in an unexpected form")
    header_text = "\n".join(lines[1:-1]) + "\n"

    return Header(
        text=header_text, vdd=vdd, temp=temp,
        time_unit=units["time_unit"], voltage_unit=units["voltage_unit"], current_unit=units["current_unit"],
        leakage_power_unit=units["leakage_power_unit"], pulling_resistance_unit=units["pulling_resistance_unit"],
        cap_unit=cap_unit, thresholds=thresholds, slew_derate=slew_derate, driver_waveform=driver_waveform,
        templates=templates, library_name=str(_plain(lib.args[0])), path=path, corner=corner,
    )


def _read_text(path: Path) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise UchargeError(f"{path}: cannot read ({exc}); expected a text file") from exc


def _file_key(path: str | os.PathLike, what: str = "a Liberty file") -> tuple[str, int, int]:
    p = Path(path)
    try:
        st = p.stat()
    except OSError as exc:
        raise UchargeError(f"{p}: no such file; expected {what}") from exc
    return str(p.resolve()), st.st_mtime_ns, st.st_size


@functools.lru_cache(maxsize=16)
def _header_cached(key: tuple[str, int, int], corner: str) -> Header:
    path = key[0]
    return _build_header(_read_text(Path(path)), path, corner)


def read_header_file(path: str | os.PathLike, corner: str) -> Header:
    """Header of a Liberty file at a corner, cached per path, mtime and size."""
    return _header_cached(_file_key(path), corner)


@functools.lru_cache(maxsize=4)
def _text_cached(key: tuple[str, int, int]) -> str:
    return _read_text(Path(key[0]))


# ------------------------------------------------------------------------------------------------------------
# Cell groups
# ------------------------------------------------------------------------------------------------------------

def cut_group(text: str, kind: str, name: str, where: str) -> str:
    """Text of the first group `kind ("name") { ... }`; braces in quoted strings and comments are skipped."""
    pattern = re.compile(r"^[ \t]*" + re.escape(kind) + r"[ \t]*\([ \t]*\"?" + re.escape(name)
                         + r"\"?[ \t]*\)[ \t]*\{", re.M)
    m = pattern.search(text)
    if m is None:
        raise UchargeError(f"{where}: no {kind} group named '{name}'")
    depth = 0
    i = m.end() - 1
    n = len(text)
    while i < n:
        c = text[i]
        if c == '"':
            j = text.find('"', i + 1)
            if j < 0:
                break
            i = j + 1
            continue
        if text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                break
            i = j + 2
            continue
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start(): i + 1]
        i += 1
    raise UchargeError(f"{where}: {kind} group '{name}' is not closed")


# ------------------------------------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------------------------------------

def _dirs(folder: Path) -> list[str]:
    try:
        return sorted(p.name for p in folder.iterdir() if p.is_dir())
    except OSError:
        return []


class Kit:
    """Paths and files of one kit library under $PDK_ROOT (sky130A, sky130_fd_sc_hd)."""

    def __init__(self, pdk_root: str | None = None, pdk: str = "sky130A", library: str = "sky130_fd_sc_hd"):
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", "")
            if not pdk_root:
                raise UchargeError("$PDK_ROOT is not set; expected the folder that holds the kit (e.g. sky130A)")
        root = Path(pdk_root)
        if not root.is_dir():
            raise UchargeError(f"{root}: PDK root folder not found; expected a folder holding {pdk}")
        kit_dir = root / pdk
        if not (kit_dir / "libs.ref").is_dir():
            found = [d for d in _dirs(root) if (root / d / "libs.ref").is_dir()]
            raise UchargeError(f"{kit_dir}: no kit '{pdk}' (libs.ref) under {root}; kits found: {found}")
        lib_dir = kit_dir / "libs.ref" / library
        if not lib_dir.is_dir():
            raise UchargeError(f"{lib_dir}: no library '{library}' in {pdk}; libraries found: "
                               f"{_dirs(kit_dir / 'libs.ref')}")
        self.pdk_root = root
        self.pdk = pdk
        self.library = library
        self.kit_dir = kit_dir
        self.lib_dir = lib_dir
        self.models_lib = kit_dir / "libs.tech" / "combined" / "sky130.lib.spice"
        self.spice_netlist = lib_dir / "spice" / f"{library}.spice"
        self.lef = lib_dir / "lef" / f"{library}.lef"
        for what, p in (("device models", self.models_lib), ("cell netlist", self.spice_netlist),
                        ("cell LEF", self.lef)):
            if not p.is_file():
                raise UchargeError(f"{p}: {what} file not found in kit {pdk}")

    def __repr__(self) -> str:
        return f"Kit({str(self.pdk_root)!r}, {self.pdk!r}, {self.library!r})"

    def liberty_path(self, corner: str) -> Path:
        if corner not in CORNERS:
            raise UchargeError(f"{self.lib_dir / 'lib'}: unknown corner '{corner}'; expected one of {sorted(CORNERS)}")
        path = self.lib_dir / "lib" / f"{self.library}__{corner}.lib"
        if not path.is_file():
            raise UchargeError(f"{path}: Liberty file of corner {corner} not found")
        return path

    def cell_name(self, short: str) -> str:
        """'dfxtp_1' -> 'sky130_fd_sc_hd__dfxtp_1'; a full name of this library stays unchanged."""
        if not isinstance(short, str) or not re.fullmatch(r"[A-Za-z0-9_]+", short):
            raise UchargeError(f"{self.lib_dir}: cell name '{short}' is not a plain name like 'dfxtp_1'")
        prefix = f"{self.library}__"
        return short if short.startswith(prefix) else prefix + short

    def _netlist_text(self) -> str:
        return _text_cached(_file_key(self.spice_netlist, "the kit SPICE netlist"))

    def subckt(self, cell: str) -> str:
        """The ``.subckt CELL ... .ends`` text of the cell in the kit netlist (continuation lines included)."""
        name = self.cell_name(cell)
        text = self._netlist_text()
        m = re.search(r"^\.subckt[ \t]+" + re.escape(name) + r"[ \t]", text, re.M | re.I)
        if m is None:
            raise UchargeError(f"{self.spice_netlist}: no .subckt {name}")
        end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, m.end())
        if end is None:
            raise UchargeError(f"{self.spice_netlist}: .subckt {name} has no .ends")
        body = text[m.start(): end.end()]
        if re.search(r"^\.subckt\b", body[1:], re.M | re.I):
            raise UchargeError(f"{self.spice_netlist}: .subckt {name} is not closed before the next .subckt")
        return body + "\n"

    def subckt_ports(self, cell: str) -> list[str]:
        """Port order of the cell's ``.subckt`` line (with its ``+`` continuation lines)."""
        lines = self.subckt(cell).split("\n")
        words = lines[0].split()[2:]
        for line in lines[1:]:
            if line.startswith("+"):
                words += line[1:].split()
            else:
                break
        ports = [w for w in words if "=" not in w]
        if not ports:
            raise UchargeError(f"{self.spice_netlist}: .subckt {self.cell_name(cell)} has no ports")
        return ports

    def area(self, cell: str) -> float:
        """Cell area in um^2 from the kit LEF: ``SIZE w BY h`` of ``MACRO CELL``."""
        name = self.cell_name(cell)
        text = _text_cached(_file_key(self.lef, "the kit LEF"))
        m = re.search(r"^MACRO[ \t]+" + re.escape(name) + r"[ \t]*$(.*?)^END[ \t]+" + re.escape(name) + r"[ \t]*$",
                      text, re.M | re.S)
        if m is None:
            raise UchargeError(f"{self.lef}: no MACRO {name}")
        size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", m.group(1), re.M)
        if size is None:
            raise UchargeError(f"{self.lef}: MACRO {name} has no 'SIZE w BY h ;'")
        w, h = float(size.group(1)), float(size.group(2))
        if not (w > 0 and h > 0 and math.isfinite(w * h)):
            raise UchargeError(f"{self.lef}: MACRO {name} SIZE {w} BY {h}; expected positive sizes")
        return w * h

    def header(self, corner: str) -> Header:
        return read_header_file(self.liberty_path(corner), corner)

    def shipped_cell(self, corner: str, cell: str) -> dict:
        """The kit's cell group at a corner, cut out by text and parsed alone (group_to_dict form)."""
        # Read for comparisons only; no table of it goes into ucharge's Liberty.
        path = self.liberty_path(corner)
        name = self.cell_name(cell)
        group_text = cut_group(_text_cached(_file_key(path)), "cell", name, str(path))
        lib = _parse(f'library ("{self.library}") {{\n{group_text}\n}}\n', f"{path} (cell {name})")
        cells = lib.get_groups("cell")
        if len(cells) != 1 or _plain(cells[0].args[0]) != name:
            raise UchargeError(f"{path}: cell group '{name}' did not parse as one cell")
        return group_to_dict(cells[0], str(path))
