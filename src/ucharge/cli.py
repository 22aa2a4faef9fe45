"""ucharge command line: `ucharge lib` characterises the cells of a signoff configuration and writes their Liberty,
pulse table and results; `ucharge write` rewrites Liberty and pulse table from results alone (no simulation)."""

from __future__ import annotations

import argparse
import json
import sys
import time
import tomllib
from pathlib import Path

from . import UchargeError
from .cell import load_cell
from .characterize import Setup, characterize, stage_extracted, stage_plain, write_result
from .kit import CORNERS, Kit
from .liberty import write_library
from .ngspice import cores
from .pulsetable import write_pulses

KIT_TAG = "sky130hd"


def lib_name(netlist: str, corner: str) -> str:
    return f"ucharge_{KIT_TAG}_{netlist}_{corner}"


def config_cells(netlist: str) -> list[str]:
    """The cells of signoff/sky130hd_NETLIST.toml: the one list that both the build and signoff read."""
    p = Path(f"signoff/{KIT_TAG}_{netlist}.toml")
    try:
        d = tomllib.loads(p.read_text())
    except FileNotFoundError:
        raise UchargeError(f"{p} not found (run from the project's root)") from None
    cells = d.get("library", {}).get("cells")
    if not cells:
        raise UchargeError(f"{p}: [library] cells is empty or missing")
    return cells


def library_cells(netlist: str) -> list[str]:
    """The cells of the configuration that the library holds: those whose description does not leave them out of
    this netlist kind's library. Signoff's `present` check then names each cell left out."""
    cells = [c for c in config_cells(netlist) if netlist not in load_cell(c).raw.get("left_out", {})]
    if not cells:
        raise UchargeError(f"every cell of the {netlist} configuration is left out of its library")
    return cells


def paths(netlist: str, corner: str) -> dict:
    name = lib_name(netlist, corner)
    return {
        "name": name,
        "results": Path("build/results") / name,
        "liberty": Path("build/liberty") / f"{name}.lib",
        "pulses": Path("build/pulses") / f"{name}.csv",
        "runs": Path("build/runs"),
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
    return Setup(header=header, corner=corner, process=c["process"], vdd=c["vdd"], temp=c["temp"], netlist=net,
                 models_lib=str(kit.models_lib))


def write_outputs(netlist: str, corner: str, cells: list[str], command: str) -> None:
    kit = Kit()
    p = paths(netlist, corner)
    results = []
    for c in cells:
        f = p["results"] / f"{c}.json"
        if not f.is_file():
            raise UchargeError(f"{f} not found: run `ucharge lib --netlist {netlist}` first")
        results.append(json.loads(f.read_text()))
    descs = {r["cell"]: load_cell(r["cell"]) for r in results}
    write_library(results, kit.header(corner), kit, descs, p["name"], p["liberty"], command)
    write_pulses(results, p["pulses"], command)
    print(f"wrote {p['liberty']} and {p['pulses']}", file=sys.stderr)


def cmd_lib(args) -> int:
    kit = Kit()
    cells = args.cells or library_cells(args.netlist)
    p = paths(args.netlist, args.corner)
    t0 = time.time()
    for c in cells:
        st = setup_for(kit, args.netlist, args.corner, c)
        res = characterize(c, st, str(p["runs"]), args.jobs, args.keep_raw, args.with_constraints)
        write_result(res, p["results"] / f"{c}.json")
    print(f"characterised {len(cells)} cells ({args.netlist}) in {time.time() - t0:.0f} s", file=sys.stderr)
    write_outputs(args.netlist, args.corner, cells, f"ucharge lib --netlist {args.netlist}")
    return 0


def cmd_write(args) -> int:
    cells = args.cells or library_cells(args.netlist)
    write_outputs(args.netlist, args.corner, cells, f"ucharge lib --netlist {args.netlist}")
    return 0


def cmd_report(args) -> int:
    from .pulsetable import COLUMNS
    from .report import write_report

    for c in config_cells("plain"):
        short = c.split("__")[-1]
        print(f"wrote {write_report(c, Path('reports') / f'{short}.md')}", file=sys.stderr)
    # a short sample of the pulse table: the first cell's output-rise arc at the corners and middle of its index
    cells = config_cells("plain")
    src = paths("plain", args.corner)["pulses"]
    lines = src.read_text().splitlines()
    head = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if not ln.startswith("#")]
    if not body or body[0].split(",") != COLUMNS:
        raise UchargeError(f"{src}: not a pulse table")
    res = json.loads((paths("plain", args.corner)["results"] / f"{cells[0]}.json").read_text())
    sl, ld = res["index"]["slew_ns"], res["index"]["load_pf"]
    keep_s = {f"{sl[i]:.9g}" for i in (0, len(sl) // 2, len(sl) - 1)}
    keep_c = {f"{ld[j]:.9g}" for j in (0, len(ld) // 2, len(ld) - 1)}
    rows = [r for r in body[1:] if (f := r.split(","))[0] == cells[0] and f[2] != "" and f[3] == "rise"
            and f[5] in keep_s and f[6] in keep_c]
    out = Path("reports") / f"pulses_{cells[0].split('__')[-1]}_sample.csv"
    out.write_text("\n".join(head + [f"# Sample written by `ucharge report`: one arc (output rise) at three slews x three loads."]
                             + [body[0]] + rows) + "\n")
    print(f"wrote {out}", file=sys.stderr)
    return 0


def cmd_bench(args) -> int:
    from .bench import run_bench

    text = run_bench(Path("."), args.corner)
    print(text, end="")
    print("wrote build/reports/bench.md", file=sys.stderr)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ucharge", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn in (("lib", cmd_lib), ("write", cmd_write), ("report", cmd_report)):
        s = sub.add_parser(name)
        s.add_argument("--netlist", choices=["plain", "extracted"], default="plain")
        s.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
        s.add_argument("--cells", nargs="*", help="short or full cell names (default: the signoff configuration's)")
        s.set_defaults(fn=fn)
        if name == "lib":
            s.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores this process may use)")
            s.add_argument("--keep-raw", action="store_true", help="keep raw files after measuring them")
            s.add_argument("--with-constraints", action="store_true",
                           help="the constraint study: search and write every constraint table, also those that a "
                                "cell description leaves out of its library")
    s = sub.add_parser("bench")
    s.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    s.set_defaults(fn=cmd_bench)
    args = ap.parse_args(argv)
    if getattr(args, "jobs", None) is None and args.cmd == "lib":
        args.jobs = cores()
    try:
        return args.fn(args)
    except UchargeError as e:
        print(f"ucharge: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
