# ------------------------------------------------------------------------------------------------------------
# liberty.py  Liberty writer of assembled results
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import os
from pathlib import Path

from . import UchargeError
from .cell import Expr

FMT = "{:.10f}"


# ------------------------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------------------------


def _num(x: float) -> str:
    s = FMT.format(x)
    return "0.0000000000" if s == "-0.0000000000" else s


def _row(vals) -> str:
    return '"' + ", ".join(_num(v) for v in vals) + '"'


def _table(name: str, template: str, index_1, values, index_2=None, ind: str = "            ") -> list[str]:
    out = [f'{ind}{name} ("{template}") {{', f"{ind}    index_1({_row(index_1)});"]
    if index_2 is not None:
        out.append(f"{ind}    index_2({_row(index_2)});")
        rows = [_row(r) for r in values]
        out.append(f"{ind}    values(" + (", \\\n" + ind + "        ").join(rows) + ");")
    else:
        out.append(f"{ind}    values({_row(values)});")
    out.append(f"{ind}}}")
    return out


# ------------------------------------------------------------------------------------------------------------
# Power and delay of the outputs
# ------------------------------------------------------------------------------------------------------------


def _out_power(a: dict, loads, vdd: float, es: float) -> list[list[float]]:
    """Output arc power: the switching event less 1/2 C_load VDD^2 and less the input groups that hold in its state."""
    hidden = a.get("hidden_j") or [0.0] * len(a["energy_j"])
    return [[(a["energy_j"][i][j] - hidden[i] - 0.5 * loads[j] * vdd * vdd) / es for j in range(len(loads))]
            for i in range(len(a["energy_j"]))]


def _signed_sum(terms: list[tuple[int, dict]], loads, vdd: float, es: float) -> list[list[float]]:
    tables = [(s, _out_power(a, loads, vdd, es)) for s, a in terms]
    rows, cols = len(tables[0][1]), len(tables[0][1][0])
    return [[sum(s * tab[i][j] for s, tab in tables) for j in range(cols)] for i in range(rows)]


def output_power_groups(arcs: list[dict], equal_weights: bool = False) -> list[tuple[str | None, dict]]:
    """internal_power groups of one output and related pin: (when, {edge: [(sign, arc), ...]})."""
    by_edge = {e: [a for a in arcs if a["edge"] == e] for e in ("fall", "rise")}
    if all(len(v) <= 1 for v in by_edge.values()):
        return [(None, {e: [(1, v[0])] for e, v in by_edge.items() if v})]
    if any(a["when"] is None for a in arcs):
        raise UchargeError(f"{arcs[0]['related_pin']}->{arcs[0]['output']}: a side state without `when` beside others")
    groups = {}
    for edge, states in by_edge.items():
        for a in states:
            g = groups.setdefault(a["when"], {})
            if edge in g:
                raise UchargeError(f"{a['related_pin']}->{a['output']} {edge}: two states when {a['when']}")
            g[edge] = [(1, a)]
    own = {w: dict(g) for w, g in groups.items()}
    out = sorted(groups.items())

    # fill tables of the edges that a group does not hold
    for edge, other in (("fall", "rise"), ("rise", "fall")):
        states = sorted(by_edge[edge], key=lambda a: a["when"])
        if not states:
            continue
        if equal_weights and len(states) == 1:
            ref = own.get(states[0]["when"], {})
            if other not in ref:
                raise UchargeError(f"{states[0]['related_pin']}->{states[0]['output']}: no group holds both the one "
                                   f"{edge} state ({states[0]['when']}) and a {other} state; no balancing table")
            fill = lambda w: [(1, states[0])] + ref[other] + [(-s, a) for s, a in own[w][other]]  # balancing
        else:
            fill = lambda w: [(1 / len(states), a) for a in states]  # mean of the edge's states
        for w, g in out:
            if edge not in own[w]:
                g[edge] = fill(w)
    return out


def slowest(states: list[dict]) -> tuple[list[list[float]], list[list[float]]]:
    """Delay and transition of the slowest side state at each grid point, ties to the first by `when`."""
    states = sorted(states, key=lambda a: (a.get("when") or "", a.get("state", "")))
    n_s, n_c = len(states[0]["delay_s"]), len(states[0]["delay_s"][0])
    d = [[0.0] * n_c for _ in range(n_s)]
    sl = [[0.0] * n_c for _ in range(n_s)]
    for i in range(n_s):
        for j in range(n_c):
            best = max(states, key=lambda a: a["delay_s"][i][j])  # max keeps the first of equal values
            d[i][j], sl[i][j] = best["delay_s"][i][j], best["slew_s"][i][j]
    return d, sl


# ------------------------------------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------------------------------------


def constraint_groups(res: dict, pin: str, ts: float, header) -> list[str]:
    """timing groups of one input pin's constraint tables, each with the edges that have a table."""
    cons = res.get("constraints")
    if not cons:
        return []
    out = []
    kinds = sorted({(t["kind"], t["related"]) for t in cons["tables"] if t["pin"] == pin})
    for kind, rel in kinds:
        tabs = {t["edge"]: t for t in cons["tables"] if t["pin"] == pin and t["kind"] == kind and t["related"] == rel}
        out.append("            timing () {")
        for edge in ("fall", "rise"):
            t = tabs.get(edge)
            if t is None:
                continue
            idx_1 = [x / ts for x in t.get("index_1_s", cons.get("index_s", []))]
            idx_2 = [x / ts for x in t.get("index_2_s", cons.get("index_s", []))]
            if kind == "min_pulse_width":
                check_templates(header, {"constraint_3_0_1": 1})
                out += _table(f"{edge}_constraint", "constraint_3_0_1", idx_1, [v / ts for v in t["values_s"]],
                              ind="                ")
            else:
                check_templates(header, {"vio_3_3_1": 2})
                out += _table(f"{edge}_constraint", "vio_3_3_1", idx_1, [[v / ts for v in r] for r in t["values_s"]],
                              idx_2, "                ")
        related_outputs = sorted({t["related_output"] for t in tabs.values() if t.get("related_output")})
        if len(related_outputs) > 1:
            raise UchargeError(f"{kind} of pin {pin}: its edges name related outputs {related_outputs}; expected one")
        out += [f'                related_output_pin : "{o}";' for o in related_outputs]
        out += [f'                related_pin : "{rel}";', f'                timing_type : "{kind}";',
                "                violation_delay_degrade_pct : 10.0000000000;", "            }"]
    return out


def check_templates(header, need: dict[str, int]) -> None:
    for name, dims in need.items():
        t = header.templates.get(name)
        if t is None:
            raise UchargeError(f"{header.path}: the header has no template {name!r}")


# ------------------------------------------------------------------------------------------------------------
# Cells and library
# ------------------------------------------------------------------------------------------------------------


def cell_group(res: dict, header, area: float, cell) -> list[str]:
    """Liberty lines of one cell from its assembled result."""
    ts, cs = header.scale("time"), header.scale("capacitance")
    es = header.energy_scale
    ls = header.scale("leakage_power")
    vdd = res["vdd"]
    slews_ns = [s * 1e-9 / ts for s in res["index"]["slew_ns"]]
    loads = [c * 1e-12 for c in res["index"]["load_pf"]]
    loads_u = [c / cs for c in loads]
    check_templates(header, {"del_1_7_7": 2, "power_outputs_1": 2, "power_inputs_1": 1})

    L = [f'    cell ("{res["cell"]}") {{']
    L.append(f"        area : {_num(area)};")
    if cell.footprint:
        L.append(f'        cell_footprint : "{cell.footprint}";')

    # leakage
    leak = sorted(res["leakage"], key=lambda r: r["when"])
    mean_leak = sum(r["leakage_w"] for r in leak) / len(leak)
    L.append(f"        cell_leakage_power : {_num(mean_leak / ls)};")
    for r in leak:
        L += ["        leakage_power () {", '            related_pg_pin : "VPWR";',
              f"            value : {_num(r['leakage_w'] / ls)};", f'            when : "{r["when"]}";', "        }"]

    # storage group
    st = cell.storage
    if cell.kind == "ff":
        L += [f'        ff ("{st["names"][0]}","{st["names"][1]}") {{']
        if st.get("clear"):
            L.append(f'            clear : "{st["clear"]}";')
        L += [f'            clocked_on : "{st["clocked_on"]}";', f'            next_state : "{st["next_state"]}";', "        }"]
    elif cell.kind == "latch":
        L += [f'        latch ("{st["names"][0]}","{st["names"][1]}") {{', f'            data_in : "{st["data_in"]}";',
              f'            enable : "{st["enable"]}";', "        }"]
    else:
        raise UchargeError(f"{cell.name}: no Liberty storage group for kind {cell.kind!r}")
    if cell.raw.get("clock_gating_integrated_cell"):
        L.append(f'        clock_gating_integrated_cell : "{cell.raw["clock_gating_integrated_cell"]}";')

    # supply pins
    for pg in sorted(cell.supplies):
        kind = cell.supplies[pg]
        L += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pg}";']
        if kind in ("nwell", "pwell"):
            L.append('            physical_connection : "device_layer";')
        elif kind == "primary_power":
            L.append('            related_bias_pin : "VPB";')
        elif kind == "primary_ground":
            L.append('            related_bias_pin : "VNB";')
        L.append("        }")

    # signal pins
    power = next(p for p, k in cell.supplies.items() if k == "primary_power")
    ground = next(p for p, k in cell.supplies.items() if k == "primary_ground")
    for pin in sorted(cell.pins):
        pd = cell.pins[pin]
        L.append(f'        pin ("{pin}") {{')
        for attr in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
            if pd.get(attr):
                L.append(f'            {attr} : "true";')
        if pd["direction"] == "input":
            cap = res["capacitance"][pin]
            rc, fc = cap["rise"]["value_f"] / cs, cap["fall"]["value_f"] / cs
            L.append(f"            capacitance : {_num((rc + fc) / 2)};")
            if pd.get("clock"):
                L.append('            clock : "true";')
            L.append('            direction : "input";')
            L.append(f"            fall_capacitance : {_num(fc)};")
            if pd.get("nextstate_type"):
                L.append(f'            nextstate_type : "{pd["nextstate_type"]}";')

            # hidden power
            groups = sorted((g for g in res["hidden_groups"] if g["pin"] == pin),
                            key=lambda g: (g["edge"] != "rise", g["when"] or ""))
            for g in groups:
                vals = [e / es for e in g["liberty_j"]]
                L += ["            internal_power () {", f'                related_pg_pin : "{power}";']
                L += _table(f'{g["edge"]}_power', "power_inputs_1", slews_ns, vals, ind="                ")
                # a base group is added on every event of its edge
                if g["when"] is not None and not g["base"]:
                    L.append(f'                when : "{g["when"]}";')
                L.append("            }")
            L.append(f"            max_transition : {_num(slews_ns[-1])};")
            L.append(f'            related_ground_pin : "{ground}";')
            L.append(f'            related_power_pin : "{power}";')
            L.append(f"            rise_capacitance : {_num(rc)};")
            L += constraint_groups(res, pin, ts, header)
        else:
            L.append('            direction : "output";')
            L.append(f'            function : "{pd["function"]}";')

            # output power
            arcs = [a for a in res["arcs"] if a["output"] == pin]
            for rel in sorted({a["related_pin"] for a in arcs}):
                equal = rel in Expr(pd["function"]).names()
                for when, group in output_power_groups([a for a in arcs if a["related_pin"] == rel], equal):
                    L += ["            internal_power () {"]
                    for edge, terms in sorted(group.items()):
                        L += _table(f"{edge}_power", "power_outputs_1", slews_ns, _signed_sum(terms, loads, vdd, es),
                                    loads_u, "                ")
                    L += [f'                related_pg_pin : "{power}";', f'                related_pin : "{rel}";']
                    if when is not None:
                        L.append(f'                when : "{when}";')
                    L.append("            }")
            L.append(f"            max_capacitance : {_num(loads_u[-1])};")
            L.append(f"            max_transition : {_num(slews_ns[-1])};")
            L.append(f'            related_ground_pin : "{ground}";')
            L.append(f'            related_power_pin : "{power}";')

            # delay and transition
            for rel in sorted({a["related_pin"] for a in arcs}):
                # an arc of its own related pin (a flip-flop's clear) names its type in the description
                arc_desc = pd.get("timing", {}).get(rel, {})
                ttype = arc_desc.get("timing_type", pd.get("timing_type", "rising_edge" if cell.kind == "ff" else None))
                tsense = arc_desc.get("timing_sense", pd.get("timing_sense", "non_unate" if cell.kind == "ff" else None))
                if not ttype or not tsense:
                    raise UchargeError(f"{cell.path}: output {pin} needs timing_type and timing_sense for {rel}")
                L.append("            timing () {")
                for edge in ("fall", "rise"):
                    states = [a for a in arcs if a["related_pin"] == rel and a["edge"] == edge]
                    if not states:
                        continue
                    d, sl = slowest(states)
                    L += _table(f"cell_{edge}", "del_1_7_7", slews_ns, [[x / ts for x in r] for r in d], loads_u,
                                "                ")
                    L += _table(f"{edge}_transition", "del_1_7_7", slews_ns, [[x / ts for x in r] for r in sl],
                                loads_u, "                ")
                L += [f'                related_pin : "{rel}";', f'                timing_sense : "{tsense}";',
                      f'                timing_type : "{ttype}";', "            }"]
        L.append("        }")
    L += test_cell_group(cell)
    L.append("    }")
    return L


def test_cell_group(cell) -> list[str]:
    """A scan cell's non-scan view for test tools (test_cell) from the description's [test_cell]."""
    tc = cell.raw.get("test_cell")
    if not tc:
        return []
    if cell.kind != "ff" or "next_state" not in tc:
        raise UchargeError(f"{cell.path}: [test_cell] needs a flip-flop and its next_state")
    st = cell.storage
    L = ["        test_cell () {", f'            ff ("{st["names"][0]}","{st["names"][1]}") {{',
         f'                clocked_on : "{st["clocked_on"]}";', f'                next_state : "{tc["next_state"]}";',
         "            }"]
    for pin in sorted(cell.pins):
        pd = cell.pins[pin]
        L += [f'            pin ("{pin}") {{', f'                direction : "{pd["direction"]}";']
        if pd["direction"] == "output":
            L.append(f'                function : "{pd["function"]}";')
        if pd.get("signal_type"):
            L.append(f'                signal_type : "{pd["signal_type"]}";')
        L.append("            }")
    L.append("        }")
    return L


def write_library(results: list[dict], header, kit, cells: dict, lib_name: str, path: Path, command: str) -> Path:
    """Write one library of the given cells' results; `cells` maps cell name -> Cell."""
    lines = [
        "/* Generated by ucharge; do not edit. Command: " + command + " */",
        "/* Every table comes from ucharge's own ngspice runs; the header (units, operating conditions, thresholds,",
        "   driver waveform, templates, defaults) is read from the kit's shipped Liberty of this corner and written",
        "   back unchanged. Energies are in (voltage unit)^2 x (capacitive load unit) = pJ. */",
        f'library ("{lib_name}") {{',
    ]
    lines.append(header.text.rstrip("\n"))
    for res in sorted(results, key=lambda r: r["cell"]):
        lines += cell_group(res, header, kit.area(res["cell"]), cells[res["cell"]])
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # whole library or none
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    os.replace(tmp, path)
    return path
