"""Short markdown reports (reports/CELL.md) from what the build and signoff wrote: build/results/LIB/CELL.json,
build/signoff/NAME/report.json and the kit power gate's section. Every figure names the run that made it.
Generated files; the command that made them is written in their first lines."""

from __future__ import annotations

import json
import subprocess
from pathlib import Path

import numpy as np

from . import UchargeError

NETLISTS = ("plain", "extracted")


def _git_head() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True).stdout.strip()
        return out.stdout.strip() + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def _signoff(netlist: str) -> dict | None:
    p = Path(f"build/signoff/sky130hd_{netlist}/report.json")
    if not p.is_file():
        return None
    return json.loads(p.read_text())


def _arc_worst(rep: dict, cell: str) -> tuple[float, str]:
    """Worst delay/slew error of signoff's arcs items of the cell, as % of the table value, and its item."""
    worst, name = 0.0, ""
    for it in rep.get("checks", {}).get("arcs", {}).get("items", []):
        if not it["name"].startswith(cell + "/") or "table_ps" not in it:
            continue
        for ng in it.get("ngspice_ps", []):
            e = abs(it["table_ps"] - ng) / abs(ng) * 100
            if e > worst:
                worst, name = e, it["name"]
    return worst, name


def cell_section(cell: str, netlist: str) -> list[str]:
    lib = f"ucharge_sky130hd_{netlist}_tt_025C_1v80"
    p = Path("build/results") / lib / f"{cell}.json"
    if not p.is_file():
        raise UchargeError(f"{p} not found: run `ucharge lib --netlist {netlist}` first")
    r = json.loads(p.read_text())
    L = [f"## {netlist} netlist", "", f"Made by `ucharge lib --netlist {netlist}` (results {p}; decks "
         + ", ".join(f"{k} {v['hash'][:10]} ({v['points']} points)" for k, v in sorted(r["decks"].items())) + ").", ""]
    vdd = r["vdd"]
    loads = np.array(r["index"]["load_pf"]) * 1e-12
    L.append("| arc | delay range (ns) | transition range (ns) | C_out (fF) | slope of event charge vs load, fastest slew (V) | model peak error, median / worst | time-of-peak error, median / worst (ps) |")
    L.append("|---|---|---|---|---|---|---|")
    for a in sorted(r["arcs"], key=lambda a: a["edge"]):
        d, s = np.array(a["delay_s"]) * 1e9, np.array(a["slew_s"]) * 1e9
        q = np.array(a["charge_c"][0])
        slope = np.polyfit(loads, q, 1)[0]
        pk, mpk = np.array(a["peak_a"]), np.abs(np.array(a["model_peak_a"]))
        perr = np.abs(mpk - pk) / pk * 100
        terr = np.abs(np.array(a["model_t_peak_s"]) - np.array(a["t_peak_s"])) * 1e12
        cout = a.get("c_out_f")
        L.append(f"| {a['related_pin']}->{a['output']} {a['edge']} (`{a['when']}`) | {d.min():.4f} to {d.max():.4f} | "
                 f"{s.min():.4f} to {s.max():.4f} | {'-' if cout is None else f'{cout * 1e15:.3f}'} | {slope:.4f} "
                 f"(VDD {vdd}) | {np.median(perr):.0f} % / {perr.max():.0f} % | {np.median(terr):.0f} / {terr.max():.0f} |")
    L.append("")
    L.append("Model peak error: peak of the summed triangles against the peak of the simulated supply current, over "
             "the 49 grid points; the triangles keep each component's charge exactly, not its shape.")
    L.append("")
    caps = r["capacitance"]
    L.append("Pin capacitance (fF, median over the seven slews): " + "; ".join(
        f"{pin} rise {c['rise']['value_f'] * 1e15:.3f}, fall {c['fall']['value_f'] * 1e15:.3f}" for pin, c in sorted(caps.items())))
    lk = [x["leakage_w"] * 1e12 for x in r["leakage"]]
    L.append(f"Leakage per state: {min(lk):.2f} to {max(lk):.2f} pW over {len(lk)} states (gmin 1e-15, DC reached by "
             "gear steps of up to 100 us), mean {:.2f} pW.".format(float(np.mean(lk))))
    L.append("")
    groups = r["hidden_groups"]
    L.append(f"Hidden power (design review B6): {len(r['hidden_ref'])} hidden states measured at the reference slew "
             f"{r['ref_slew_s'] * 1e12:.1f} ps, merged within 0.5 fJ into {len(groups)} groups:")
    L.append("")
    L.append("| pin | edge | `when` | states | reference energies (fJ) |")
    L.append("|---|---|---|---|---|")
    for g in sorted(groups, key=lambda g: (g["pin"], g["edge"], g["when"])):
        L.append(f"| {g['pin']} | {g['edge']} | `{g['when']}` | {len(g['states'])} | "
                 + ", ".join(f"{v * 1e15:.3f}" for _, v in sorted(g["ref_energy_j"].items())) + " |")
    L.append("")
    rep = _signoff(netlist)
    if rep is None:
        L.append(f"No signoff report: `signoff run signoff/sky130hd_{netlist}.toml` has not run in this build.")
    else:
        last = rep.get("verdict")
        w, item = _arc_worst(rep, cell)
        L.append(f"From `signoff run signoff/sky130hd_{netlist}.toml` (verdict {last}):")
        L.append("")
        L.append(f"- worst delay or slew error of signoff's arcs items against its own ngspice: {w:.2f} % ({item})")
        for k, v in sorted(rep.get("figures", {}).items()):
            if isinstance(v, (int, float)):
                L.append(f"- {k} = {v:.6g}")
    L.append("")
    kp = Path(f"build/reports/kitpower_{cell}_{netlist}.md")
    if kp.is_file():
        L.append(kp.read_text().strip())
        L.append("")
    return L


def write_report(cell: str, out: Path) -> Path:
    short = cell.split("__")[-1]
    L = [f"# {short}: figures of ucharge's build and sign-off", "",
         f"Generated by `ucharge report` from the build of commit {_git_head()}; do not edit. Each section names "
         "the run that made its figures.", ""]
    for n in NETLISTS:
        L += cell_section(cell, n)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L).rstrip() + "\n")
    return out
