# ------------------------------------------------------------------------------------------------------------
# report.py  Markdown figures of one cell's build and sign-off
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import contextlib
import io
import json
import subprocess
from pathlib import Path

import numpy as np

from . import UchargeError

NETLISTS = ("plain", "extracted")
CORNER   = "tt_025C_1v80"


# ------------------------------------------------------------------------------------------------------------
# Commit and signoff figures
# ------------------------------------------------------------------------------------------------------------


def git_head() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        # reports/ left out: the reports being written are no change to the build
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)reports"], capture_output=True, text=True).stdout.strip()
        return out.stdout.strip() + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def _signoff(netlist: str, release: bool = False) -> dict | None:
    from .project import config_path

    p = Path("build/signoff") / config_path(netlist, release).stem / "report.json"
    if not p.is_file():
        return None
    return json.loads(p.read_text())


def _arc_worst(rep: dict, cell: str) -> tuple[float, str]:
    """Worst delay or slew error of the cell's signoff arcs items, in % of the ngspice value, and its item."""
    worst, name = 0.0, ""
    for it in rep.get("checks", {}).get("arcs", {}).get("items", []):
        if not it["name"].startswith(cell + "/") or "table_ps" not in it:
            continue
        for ng in it.get("ngspice_ps", []):
            e = abs(it["table_ps"] - ng) / abs(ng) * 100
            if e > worst:
                worst, name = e, it["name"]
    return worst, name


def cell_figures(figures: dict, cell: str, cells: list[str]) -> list[tuple[str, float]]:
    """signoff figures that name this cell, or no other cell of `cells` (figures of the whole library)."""
    short = cell.split("__")[-1]
    others = [c.split("__")[-1] for c in cells if c != cell]
    out = []
    for k, v in sorted(figures.items()):
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            continue
        if short in k or not any(o in k for o in others):
            out.append((k, v))
    return out


# ------------------------------------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------------------------------------


def hidden_lines(r: dict) -> list[str]:
    """Hidden states and merged groups per pin and edge, then each group; an inconsistent grouping raises."""
    states, groups = r["hidden_ref"], r["hidden_groups"]
    where = f"results of {r['cell']}"
    seen: dict[str, str] = {}
    for g in groups:
        for key in g["states"]:
            if key not in states:
                raise UchargeError(f"{where}: group `{g['when']}` holds state {key}, which has no reference energy")
            if key in seen:
                raise UchargeError(f"{where}: state {key} is in groups `{seen[key]}` and `{g['when']}`")
            seen[key] = g["when"]
    missing = sorted(set(states) - set(seen))
    if missing:
        raise UchargeError(f"{where}: hidden states {missing} are in no group")

    # per pin and edge
    L = [f"Hidden power: {len(states)} hidden states measured at the reference slew "
         f"{r['ref_slew_s'] * 1e12:.1f} ps, merged within 0.5 fJ into {len(groups)} groups. Per moving pin and edge:",
         "", "| pin | edge | states before the merge | groups after it | state energies (fJ) | widest group (fJ) |",
         "|---|---|---|---|---|---|"]
    for pin, edge in sorted({(g["pin"], g["edge"]) for g in groups}):
        mine = [g for g in groups if (g["pin"], g["edge"]) == (pin, edge)]
        e = [states[k]["energy_j"] * 1e15 for g in mine for k in g["states"]]
        spread = max(max(g["ref_energy_j"].values()) - min(g["ref_energy_j"].values()) for g in mine) * 1e15
        L.append(f"| {pin} | {edge} | {len(e)} | {len(mine)} | {min(e):.3f} to {max(e):.3f} | {spread:.3f} |")

    # groups as written
    L += ["", "The groups as written (`when` is the simplest sum of products that holds in its states; a merged group's table is the mean of its states):", "",
          "| pin | edge | `when` | states | reference energies (fJ) |", "|---|---|---|---|---|"]
    for g in sorted(groups, key=lambda g: (g["pin"], g["edge"], g["when"] or "")):
        when = (g["when"] or "(always)").replace("|", "\\|")  # a bare | would end the table cell
        L.append(f"| {g['pin']} | {g['edge']} | `{when}` | {len(g['states'])} | "
                 + ", ".join(f"{v * 1e15:.3f}" for _, v in sorted(g["ref_energy_j"].items())) + " |")
    return L


def constraint_lines(r: dict) -> list[str]:
    """Constraint tables of the build: index, value range and min_pulse_width corner, with the search counts."""
    c = r.get("constraints")
    if not c:
        return ["No constraint tables in this library: the cell description lists no kind in `[constraints] sample`, "
                "so only `make release` builds them."]
    starts = ", ".join(f"{k} {v}" for k, v in sorted(c["starts"].items()))
    L = [f"Constraint tables: {c['entries']} entries from {c['searches']} searches, {c['transients']} transients in "
         f"{c['rounds']} rounds ({c['transients'] / c['entries']:.2f} per entry; starts: {starts}).", "",
         "| table | related index (ns) | constrained index (ns) | values (ns) | min_pulse_width corner (ns) |",
         "|---|---|---|---|---|"]
    for t in c["tables"]:
        vals = np.array(t["values_s"]) * 1e9
        rel = ", ".join(f"{x * 1e9:.4g}" for x in t["index_1_s"])
        con = ", ".join(f"{y * 1e9:.4g}" for y in t.get("index_2_s", []))
        corner = "" if t.get("corner_s") is None else f"{t['corner_s'] * 1e9:.4g}"
        L.append(f"| {t['kind']} {t['pin']} {t['edge']} | {rel} | {con or '-'} | {vals.min():.4f} to "
                 f"{vals.max():.4f} | {corner or '-'} |")
    return L


def kit_power_lines(cell: str, netlist: str, release: bool = False) -> list[str]:
    """Kit power gate section of the built Liberty, run by the gate's own function; it simulates nothing."""
    from .gates import kitpower
    from .kit import Kit
    from .project import paths

    lib = paths(netlist, CORNER, release)["liberty"]
    if not lib.is_file():
        raise UchargeError(f"{lib} not found: run `{_lib_command(netlist, release)}` first")
    out = Path("build/reports")
    with contextlib.redirect_stdout(io.StringIO()):
        kitpower.run(cell, lib, Kit().liberty_path(CORNER), netlist, CORNER, out, "ucharge report")

    # the histogram PNG stays in build/ and is named, not linked
    stem = f"kitpower_{cell}_{netlist}"
    L = []
    for line in (out / f"{stem}.md").read_text().strip().splitlines():
        if line.startswith("![abs(error) histogram]"):
            line = f"The histogram is also drawn in build/reports/{stem}.png (not committed)."
        L.append(line)
    return L


def _lib_command(netlist: str, release: bool) -> str:
    return f"ucharge lib --netlist {netlist}" + (" --release" if release else "")


def cell_section(cell: str, netlist: str, cells: list[str] | None = None, release: bool = False) -> list[str]:
    from .project import config_path, paths

    p = paths(netlist, CORNER, release)["results"] / f"{cell}.json"
    if not p.is_file():
        raise UchargeError(f"{p} not found: run `{_lib_command(netlist, release)}` first")
    r = json.loads(p.read_text())
    L = [f"## {netlist} netlist", "", f"Made by `{_lib_command(netlist, release)}` (results {p}; decks "
         + ", ".join(f"{k} {v['hash'][:10]} ({v['points']} points)" for k, v in sorted(r["decks"].items())) + ").", ""]

    # arcs
    vdd = r["vdd"]
    loads = np.array(r["index"]["load_pf"]) * 1e-12
    L.append("| arc | delay range (ns) | transition range (ns) | C_out (fF) | slope of event charge vs load, fastest slew (V) | model peak error, median / worst | time-of-peak error, median / worst (ps) |")
    L.append("|---|---|---|---|---|---|---|")
    for a in sorted(r["arcs"], key=lambda a: (a["related_pin"], a["edge"], a["when"] or "", a["state"])):
        d, s = np.array(a["delay_s"]) * 1e9, np.array(a["slew_s"]) * 1e9
        q = np.array(a["charge_c"][0])
        slope = np.polyfit(loads, q, 1)[0]
        pk, mpk = np.array(a["peak_a"]), np.abs(np.array(a["model_peak_a"]))
        perr = np.abs(mpk - pk) / pk * 100
        terr = np.abs(np.array(a["model_t_peak_s"]) - np.array(a["t_peak_s"])) * 1e12
        cout = a.get("c_out_f")
        L.append(f"| {a['related_pin']}->{a['output']} {a['edge']} (`{a['when'] or a['state']}`) | {d.min():.4f} to {d.max():.4f} | "
                 f"{s.min():.4f} to {s.max():.4f} | {'-' if cout is None else f'{cout * 1e15:.3f}'} | {slope:.4f} "
                 f"(VDD {vdd}) | {np.median(perr):.0f} % / {perr.max():.0f} % | {np.median(terr):.0f} / {terr.max():.0f} |")
    L.append("")
    L.append("Model peak error: peak of the summed triangles against the peak of the simulated supply current, over "
             "the 49 grid points; the triangles keep each component's charge exactly, not its shape.")
    L.append("")

    # pin capacitance and leakage
    caps = r["capacitance"]
    L.append("Pin capacitance (fF, median over the seven slews): " + "; ".join(
        f"{pin} rise {c['rise']['value_f'] * 1e15:.3f}, fall {c['fall']['value_f'] * 1e15:.3f}" for pin, c in sorted(caps.items())))
    lk = [x["leakage_w"] * 1e12 for x in r["leakage"]]
    L.append(f"Leakage per state: {min(lk):.2f} to {max(lk):.2f} pW over {len(lk)} states (gmin 1e-15, DC reached by "
             "gear steps of up to 100 us), mean {:.2f} pW.".format(float(np.mean(lk))))
    L.append("")
    L += constraint_lines(r)
    L.append("")
    L += hidden_lines(r)
    L.append("")

    # signoff figures
    rep = _signoff(netlist, release)
    conf = config_path(netlist, release)
    if rep is None:
        L.append(f"No signoff report: `signoff run {conf}` has not run in this build.")
    else:
        last = rep.get("verdict")
        w, item = _arc_worst(rep, cell)
        L.append(f"From `signoff run {conf}` (verdict {last}):")
        L.append("")
        L.append(f"- worst delay or slew error of signoff's arcs items against its own ngspice: {w:.2f} % ({item})")
        for k, v in cell_figures(rep.get("figures", {}), cell, cells or [cell]):
            L.append(f"- {k} = {v:.6g}")
    L.append("")
    L += kit_power_lines(cell, netlist, release)
    L.append("")
    return L


# ------------------------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------------------------


def write_report(cell: str, out: Path, release: bool = False) -> Path:
    from .project import config_cells, library_cells

    short = cell.split("__")[-1]
    build = "release build (`make release`)" if release else "build"
    L = [f"# {short}: figures of ucharge's build and sign-off", "",
         f"Generated by `ucharge report{' --release' if release else ''}` from the {build} of commit {git_head()}; "
         "do not edit. Each section names the run that made its figures.", ""]

    kinds = [n for n in NETLISTS if cell in library_cells(n, release)]
    if not kinds:
        raise UchargeError(f"{cell} is in no library of {list(NETLISTS)}")
    for n in kinds:
        L += cell_section(cell, n, library_cells(n, release), release)

    # netlist kinds without a section
    left = [n for n in NETLISTS if n not in kinds and cell in config_cells(n, release)]
    if left:
        L.append(f"No {' or '.join(left)} section: the cell is left out of that library while its model misses a "
                 "gate (signoff/pending gives the figure).")
    absent = [n for n in NETLISTS if n not in kinds and n not in left]
    if absent:
        L.append(f"No {' or '.join(absent)} section: the cell is not in that signoff configuration.")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L).rstrip() + "\n")
    return out
