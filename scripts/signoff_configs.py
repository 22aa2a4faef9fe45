# ------------------------------------------------------------------------------------------------------------
# signoff_configs.py  Writes the signoff configurations from the cell lists
# ------------------------------------------------------------------------------------------------------------

from pathlib import Path

CELLS        = {"plain": ["dfxtp_1", "dlclkp_2", "dfrtp_4", "sdfxtp_2"], "extracted": ["dfxtp_1", "dlclkp_2"]}
# cells of the release that the CI sample leaves out, for the CI's time on 2 cores
RELEASE_ONLY = {"plain": ["edfxtp_1", "dlxtp_1"], "extracted": []}
CONFIG_NAMES = {(False, "plain"): "sky130hd_plain", (False, "extracted"): "sky130hd_extracted",
                (True, "plain"): "sky130hd_release", (True, "extracted"): "sky130hd_release_extracted"}

# A cell with more than SPLIT_HIDDEN hidden states gets one hidden-power bench per moving pin, to stay within the
# bench time-out. A transient was measured at 0.6 to 0.9 s at one worker, model loading included.
SPLIT_HIDDEN          = 40    # hidden states per bench
SECONDS_PER_TRANSIENT = 2.0   # one worker, with margin
KIT_MEDIAN_MAX        = {"plain": 40, "extracted": 20}  # kit power median bound, %

# banner descriptions, notes on the library and the netlists
HEAD         = {"plain": "Signoff of the CI sample, kit SPICE netlists",
                "extracted": "Signoff of the CI sample, Magic C-only extraction"}
RELEASE_HEAD = {"plain": "Signoff of the release, kit SPICE netlists",
                "extracted": "Signoff of the release, Magic C-only extraction"}
RELEASE_NOTE = ("# Library of `make release`, not built in CI: every table, the constraint tables that the CI sample\n"
                "# leaves to the release included.")
EXTRACTION   = ("# Magic C-only extraction of the kit layout: build/extracted/CELL.spice, written by "
                "`signoff extract` on this file")

FAULTS = {
    "plain": [
        ("dq_unit_pc", "tests/faults/dq_unit_pc.patch", "spec:dq_energy_dfxtp_1"),
        ("when_inverted", "tests/faults/when_inverted.patch", "spec:hidden_dfxtp_1"),
        ("swapped_clock_power", "tests/faults/swapped_clock_power.patch", "spec:hidden_sdfxtp_2_CLK"),
        # build step, no patch: dfrtp_4 CLK->Q from an edited netlist
        ("clock_inverter_length", None, "spec:energy_dfrtp_4_CLK", "scripts/py tests/faults/clock_inverter_length.py"),
    ],
    "extracted": [],
}


# ------------------------------------------------------------------------------------------------------------
# Benches of a cell
# ------------------------------------------------------------------------------------------------------------


def bench_text(name: str, command: str, cell: str, minutes: int) -> str:
    """One [[bench]] of a cell-level gate."""
    return f'''
[[bench]]
name = "{name}"
command = "{command}"
cell = "{cell}"
minutes = {minutes}
'''


def spec_text(name: str, figure: str, bound: int, about: str, unit: str | None = None) -> str:
    """One [[spec]] row bounding a bench figure from above."""
    unit_line = f'unit = "{unit}"\n' if unit else ""
    return f'''
[[spec]]
name = "{name}"
figure = "{figure}"
max = {bound}
{unit_line}about = "{about}"
'''


def energy_benches(short: str, lib: str) -> str:
    """The energy bench of a cell, or one per related pin where its output arcs have several."""
    import math

    from ucharge.gates.common import unseen_2d

    # A bench per related pin lets a fault that damages one pin's arcs run only that pin's bench in its copy.
    cell = _cell(short)
    n_points = len(unseen_2d(cell.index["slew_ns"], cell.index["load_pf"]))
    arcs = cell.output_arcs()
    related = sorted({rel for (_, rel, _) in arcs})
    parts = [(None, related)] if len(related) == 1 else [(r, [r]) for r in related]
    out = ""
    for tag, pins in parts:
        name = f"energy_{short}" + (f"_{tag}" if tag else "")
        n_events = sum(len(evs) for (_, rel, _), evs in arcs.items() if rel in pins)
        # two transients an event and point, the reference runs included
        minutes = max(3, math.ceil(n_events * n_points * 2 * SECONDS_PER_TRANSIENT / 60))
        option = f" --pins {tag}" if tag else ""
        of = f" of the arcs related to {tag}" if tag else ""
        out += bench_text(name, f"scripts/py -m ucharge.gates.energy --cell {cell.name} --lib {lib}{option}", cell.name,
                          minutes)
        out += spec_text(name, f"{name}.worst_ratio", 1, f"switching energy{of} at unseen points against direct "
                         "ngspice: worst |error| / max(5 %, 1 fJ)")
    return out.lstrip("\n")


def _cell(short: str):
    import sys

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
    from ucharge.cell import load_cell

    return load_cell(short)


KIND_GROUPS = [("setup", ["setup_rising", "setup_falling"], "setup"), ("hold", ["hold_rising", "hold_falling"], "hold"),
               ("recovery_removal", ["recovery_rising", "removal_rising"], "recovery and removal"),
               ("mpw", ["min_pulse_width"], "minimum pulse width")]


def constraint_benches(short: str, lib: str, kinds: list[str]) -> str:
    """The constraint gate of a cell, one bench per group of table kinds that the library holds."""
    import math

    from ucharge.constraints import constraint_axes, constraint_specs
    from ucharge.gates.common import midpoints, unseen_2d

    cell = _cell(short)
    axes = constraint_axes(cell)
    out = ""
    for tag, group, words in KIND_GROUPS:
        chosen = [k for k in group if k in kinds]
        if not chosen:
            continue
        n = 0
        for g in constraint_specs(cell, 1, 1):
            if g.kind in chosen:
                rel, con = axes[g.kind]
                n += len(midpoints(rel)) + 1 if con is None else len(unseen_2d(rel, con))
        # 14 transients a point: probe, two tolerance ends, three halvings and a search of up to 8
        minutes = max(3, math.ceil(n * 14 * SECONDS_PER_TRANSIENT / 60))
        name = f"constraints_{short}_{tag}"
        command = f"scripts/py -m ucharge.gates.constraints --cell {cell.name} --lib {lib} --kinds {','.join(chosen)}"
        out += bench_text(name, command, cell.name, minutes)
        out += spec_text(name, f"{name}.worst_ratio", 1, f"{words} at unseen points against ngspice by the same "
                         "definition: worst |error| / max(5 %, 2 ps)")
        out += spec_text(f"{name}_misses", f"{name}.misses", 0, f"{words}: unseen points whose tolerance ends do not "
                         "fail below and pass above the table value")
    return out


def hidden_benches(short: str, lib: str) -> str:
    """The hidden-power bench of a cell, or one per moving pin above SPLIT_HIDDEN hidden states."""
    import math

    cell = _cell(short)
    hidden = cell.hidden_events()
    n_slews = len(cell.index["slew_ns"]) - 1
    parts = [(p, [e for e in hidden if e.pin == p]) for p in cell.inputs] if len(hidden) > SPLIT_HIDDEN else [(None, hidden)]
    out = ""
    for pin, evs in parts:
        if not evs:
            continue
        name = f"hidden_{short}" + (f"_{pin}" if pin else "")
        pins = f" --pins {pin}" if pin else ""
        # each state at every unseen slew, and one reference run
        minutes = max(6, math.ceil(len(evs) * (n_slews + 1) * SECONDS_PER_TRANSIENT / 60))
        out += bench_text(name, f"scripts/py -m ucharge.gates.hidden --cell {cell.name} --lib {lib}{pins}", cell.name,
                          minutes)
        of = f" of {pin}" if pin else ""
        out += spec_text(name, f"{name}.worst_error_fj", 2, f"hidden-power events{of}, every state by itself, at "
                         "unseen slews against direct ngspice", "fJ")
    return out.lstrip("\n")


# ------------------------------------------------------------------------------------------------------------
# Configuration text
# ------------------------------------------------------------------------------------------------------------


def cells_of(kind: str, release: bool) -> list[str]:
    return CELLS[kind] + (RELEASE_ONLY[kind] if release else [])


def lib_path(kind: str, release: bool) -> str:
    return f"build/{'release/' if release else ''}liberty/ucharge_sky130hd_{kind}_tt_025C_1v80.lib"


def head(kind: str, title: str, name_line: str, release: bool = False) -> str:
    """The part every configuration shares: banner, include of the locked limits, corner, library and cells."""
    lib = lib_path(kind, release)
    limits = "release" if release and kind == "plain" else kind
    cells = ", ".join(f'"sky130_fd_sc_hd__{c}"' for c in cells_of(kind, release))
    left = "".join(f"# Left out of this library (signoff/pending): {c}, {_cell(c).raw['left_out'][kind]}.\n"
                   for c in cells_of(kind, release) if kind in _cell(c).raw.get("left_out", {}))
    rule = "# " + "-" * 108
    note = RELEASE_NOTE + "\n" if release else ""
    s = f"""# Generated by scripts/signoff_configs.py; edit that script, not this file.
{rule}
# {CONFIG_NAMES[(release, kind)]}.toml  {title}
{rule}

include = "signoff/sky130hd_{limits}.limits.toml"
{name_line}
[[corner]]
name = "tt_025C_1v80"
{note}lib = ["{lib}"]

[library]
{left}cells = [{cells}]
"""
    if kind == "extracted":
        if not release:
            s += EXTRACTION + "\n"
        s += 'parasitics = "c"\n'
    return s


def config(kind: str, release: bool = False) -> str:
    from ucharge.constraints import built_kinds

    lib = lib_path(kind, release)
    top = "build/release" if release else "build"
    pul = f"{top}/pulses/ucharge_sky130hd_{kind}_tt_025C_1v80.csv"
    title = RELEASE_HEAD[kind] if release else HEAD[kind]
    s = head(kind, title, "", release)
    s += f"""
# The committed sample equals the one just built.
[[rebuilt]]
committed = "liberty/{'release/' if release else ''}ucharge_sky130hd_{kind}_tt_025C_1v80.lib"
built = "{lib}"
"""
    for c in [c for c in cells_of(kind, release) if kind not in _cell(c).raw.get("left_out", {})]:
        full = f"sky130_fd_sc_hd__{c}"
        s += f"""
# {'-' * 108}
# {c}: ucharge gates
# {'-' * 108}

{energy_benches(c, lib)}
{hidden_benches(c, lib)}
[[bench]]
name = "pulses_{c}"
command = "scripts/py -m ucharge.gates.pulses --cell {full} --lib {lib} --pulses {pul}"
cell = "{full}"
minutes = 3

[[spec]]
name = "charging_{c}"
figure = "pulses_{c}.charge_slope_error_pct"
max = 2
unit = "%"
about = "slope of the integrated output-rise charge against load, fastest slew, against VDD"

[[spec]]
name = "dq_energy_{c}"
figure = "pulses_{c}.dq_energy_error_pct"
max = 1
unit = "%"
about = "VDD x summed dQ of the pulse table against the Liberty energy of the same event"

[[bench]]
name = "caplk_{c}"
command = "scripts/py -m ucharge.gates.caplk --cell {full} --lib {lib}"
cell = "{full}"
minutes = 3

[[spec]]
name = "caplk_{c}"
figure = "caplk_{c}.worst_error_pct"
max = 5
unit = "%"
about = "pin capacitance at unseen slews and leakage per state against direct ngspice"

[[bench]]
name = "sta_power_{c}"
command = "scripts/py -m ucharge.gates.sta_power --cell {full} --lib {lib}"
cell = "{full}"
minutes = 1

[[spec]]
name = "sta_power_{c}"
figure = "sta_power_{c}.worst_error_pct"
max = 10
unit = "%"
about = "OpenSTA report_power with each window's VCD against ngspice of the same stimulus, worst window"

[[bench]]
name = "kitpower_{c}"
command = "scripts/py -m ucharge.gates.kitpower --cell {full} --lib {lib} --netlist {kind} --corner tt_025C_1v80"
minutes = 1
no_corners = "it simulates nothing: it compares the written tables with the kit's shipped tables of tt_025C_1v80, the one corner of this configuration"

[[spec]]
name = "kitpower_{c}"
figure = "kitpower_{c}.median_error_pct"
max = {KIT_MEDIAN_MAX[kind]}
unit = "%"
about = "internal power against the kit's shipped tables, conventions converted"
"""
        cell = _cell(c)
        s += constraint_benches(c, lib, built_kinds(cell, kind, release))
    if FAULTS[kind] and not release:
        s += f"""
# {'-' * 108}
# Planted faults
# {'-' * 108}

# Each fault is planted by signoff in a copy of the project. A patch's build rewrites the Liberty and the pulse
# table from cached results without simulation, and a build step damages the netlist and re-characterises only
# the arcs it names.
"""
        for name, patch, fails, *build in FAULTS[kind]:
            s += f'[[fault]]\nname = "{name}"\n'
            if patch:
                s += f'patch = "{patch}"\n'
            step = build[0] if build else f"scripts/py -m ucharge.cli write --netlist {kind}"
            s += f'build = "{step}"\nfails = "{fails}"\n\n'
    return s


# run from the project's root
if __name__ == "__main__":
    import sys

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
    for kind in CELLS:
        for release in (False, True):
            name = CONFIG_NAMES[(release, kind)]
            p = Path(f"signoff/{name}.toml")
            p.write_text(config(kind, release).rstrip() + "\n")
            print(f"wrote {p}")
