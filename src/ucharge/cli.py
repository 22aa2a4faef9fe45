# ------------------------------------------------------------------------------------------------------------
# cli.py  Command line: lib, write, refine, report, bench
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import concurrent.futures as cf
import contextlib
import json
import sys
import time
from pathlib import Path

from . import UchargeError
from .cell import load_cell
from .constraints import built_kinds
from .characterize import characterize, write_result
from .kit import CORNERS, Kit
from .liberty import write_library
from .ngspice import LineWriter, cores, shared_pool
from .project import config_cells, library_cells, paths, setup_for
from .pulsetable import write_pulses


# ------------------------------------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------------------------------------


def without_left_out(result: dict, cell, netlist: str) -> dict:
    """The result without the constraint tables that the description leaves out of this netlist kind's library."""
    # A table found to miss after its build is left out by the writer, so that no simulation runs again.
    cons = result.get("constraints")
    if not cons:
        return result
    kept = set(built_kinds(cell, netlist, True))
    tables = [t for t in cons["tables"] if t["kind"] in kept]
    return {**result, "constraints": {**cons, "tables": tables}} if tables else {**result, "constraints": None}


def write_outputs(netlist: str, corner: str, cells: list[str], command: str, release: bool = False) -> None:
    kit = Kit()
    p = paths(netlist, corner, release)
    results = []
    for c in cells:
        f = p["results"] / f"{c}.json"
        if not f.is_file():
            raise UchargeError(f"{f} not found: run `ucharge lib --netlist {netlist}` first")
        results.append(json.loads(f.read_text()))
    descs = {r["cell"]: load_cell(r["cell"]) for r in results}
    results = [without_left_out(r, descs[r["cell"]], netlist) for r in results]
    write_library(results, kit.header(corner), kit, descs, p["name"], p["liberty"], command)
    write_pulses(results, p["pulses"], command)
    print(f"wrote {p['liberty']} and {p['pulses']}", file=sys.stderr)


def cmd_lib(args) -> int:
    kit = Kit()
    cells = args.cells or library_cells(args.netlist, args.release)
    p = paths(args.netlist, args.corner, args.release)
    samples = [] if args.no_sample else [str(x) for x in p["samples"]]
    t0 = time.time()

    # netlists staged one cell at a time, before any deck runs
    setups = {c: setup_for(kit, args.netlist, args.corner, c) for c in cells}

    def one(c: str) -> None:
        kinds = built_kinds(load_cell(c), args.netlist, args.release)
        res = characterize(c, setups[c], str(p["runs"]), args.jobs, args.keep_raw, kinds, samples)
        write_result(res, p["results"] / f"{c}.json")

    # The cells run side by side on one pool, so that no core idles while one cell waits between its phases; their
    # progress lines pass whole, because `ucharge bench` reads them back.
    with (contextlib.redirect_stderr(LineWriter(sys.stderr)), shared_pool(args.jobs),
          cf.ThreadPoolExecutor(max_workers=len(cells)) as threads):
        futures = [threads.submit(one, c) for c in cells]
        for f in futures:
            f.result()
    print(f"characterised {len(cells)} cells ({args.netlist}) in {time.time() - t0:.0f} s", file=sys.stderr)
    write_outputs(args.netlist, args.corner, cells, _command("lib", args), args.release)
    return 0


def _command(verb: str, args) -> str:
    return f"ucharge lib --netlist {args.netlist}" + (" --release" if args.release else "")


def cmd_write(args) -> int:
    cells = args.cells or library_cells(args.netlist, args.release)
    write_outputs(args.netlist, args.corner, cells, _command("lib", args), args.release)
    return 0


def cmd_report(args) -> int:
    from .pulsetable import COLUMNS
    from .report import write_report

    # cell reports: the CI sample's from the CI build; with --release, the release-only cells' from the release build
    ci = config_cells("plain")
    cells = [c for c in config_cells("plain", True) if c not in ci] if args.release else ci
    for c in cells:
        short = c.split("__")[-1]
        print(f"wrote {write_report(c, Path('reports') / f'{short}.md', args.release)}", file=sys.stderr)

    # pulse table sample: first cell, output rise, first, middle and last index values
    p = paths("plain", args.corner, args.release)
    src = p["pulses"]
    lines = src.read_text().splitlines()
    head = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if not ln.startswith("#")]
    if not body or body[0].split(",") != COLUMNS:
        raise UchargeError(f"{src}: not a pulse table")

    res = json.loads((p["results"] / f"{cells[0]}.json").read_text())
    sl, ld = res["index"]["slew_ns"], res["index"]["load_pf"]
    keep_s = {f"{sl[i]:.9g}" for i in (0, len(sl) // 2, len(sl) - 1)}
    keep_c = {f"{ld[j]:.9g}" for j in (0, len(ld) // 2, len(ld) - 1)}
    rows = [r for r in body[1:] if (f := r.split(","))[0] == cells[0] and f[2] != "" and f[3] == "rise"
            and f[5] in keep_s and f[6] in keep_c]
    if not rows:
        raise UchargeError(f"{src}: no output-rise row of {cells[0]} at the sample's index values")

    tag = "release_" if args.release else ""
    out = Path("reports") / f"pulses_{tag}{cells[0].split('__')[-1]}_sample.csv"
    note = (f"# Sample written by `ucharge report{' --release' if args.release else ''}`: one arc (output rise) at "
            "three slews x three loads.")
    out.write_text("\n".join(head + [note] + [body[0]] + rows) + "\n")
    print(f"wrote {out}", file=sys.stderr)
    return 0


def cmd_refine(args) -> int:
    from .cell import cell_path
    from .constraints import constraint_axes
    from .refine import description_block, refine, report_text, sample_of, write_description
    from .report import git_head

    cell = load_cell(args.cell)
    kinds = args.kinds.split(",") if args.kinds else None
    command = (f"ucharge refine {cell.short} --netlist {' '.join(args.netlist)}"
               + (f" --kinds {args.kinds}" if kinds else ""))
    out = refine(cell.name, args.netlist, args.jobs or cores(), kinds=kinds)
    commit = git_head()
    tag = f"_{'_'.join(kinds)}" if kinds else ""

    report = Path("reports") / f"refine_{cell.short}{tag}.md"
    report.write_text(report_text(cell, out, command, commit))
    print(f"wrote {report}", file=sys.stderr)

    # index into the cell description
    desc = cell_path(cell.short)
    result = "every unseen point passes" if out["passed"] else f"not met: {out['reason']}"
    text = f"`{command}` at commit {commit}, {len(out['history'])} rounds, {result} ({report})"
    # Kinds not refined in this run keep their index and the run that chose it.
    axes = constraint_axes(cell)
    chosen = {k: cell.raw["constraints"][k].get("chosen_by", "") for k in axes}
    for k, a in out["axes"].items():
        axes[k], chosen[k] = a, text
    write_description(desc, description_block(cell, axes, sample_of(desc), chosen))
    print(f"wrote the constraint index of {cell.short} into {desc} ({result})", file=sys.stderr)
    return 0 if out["passed"] else 1


def cmd_bench(args) -> int:
    from .bench import run_bench

    out = Path(args.out) if args.out else None
    text = run_bench(Path(args.root), args.corner, ci=args.ci, before=args.before, out=out)
    print(text, end="")
    print(f"wrote {out or Path(args.root) / 'build/reports/bench.md'}", file=sys.stderr)
    return 0


# ------------------------------------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------------------------------------


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ucharge", description="Characterise sky130_fd_sc_hd sequential cells in ngspice and write their Liberty and pulse table.")
    sub = ap.add_subparsers(dest="cmd", required=True)

    # lib, write, report
    for name, fn in (("lib", cmd_lib), ("write", cmd_write), ("report", cmd_report)):
        s = sub.add_parser(name)
        s.add_argument("--netlist", choices=["plain", "extracted"], default="plain")
        s.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
        s.add_argument("--cells", nargs="*", help="short or full cell names (default: the signoff configuration's)")
        s.set_defaults(fn=fn)
        if name in ("lib", "write", "report"):
            s.add_argument("--release", action="store_true",
                           help="every constraint table, under build/release/ (the CI sample builds those that "
                                "each cell description lists in [constraints] sample)")
        if name == "lib":
            s.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores this process may use)")
            s.add_argument("--keep-raw", action="store_true", help="keep raw files after measuring them")
            s.add_argument("--no-sample", action="store_true",
                           help="start no constraint search from the committed sample (the empty-cache figure)")

    s = sub.add_parser("refine", help="choose each constraint table kind's index at unseen points (outside CI)")
    s.add_argument("cell", help="short or full cell name")
    s.add_argument("--netlist", nargs="+", choices=["plain", "extracted"], default=["plain"])
    s.add_argument("--kinds", default=None, help="comma-separated timing types (default: every one the cell has)")
    s.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores this process may use)")
    s.set_defaults(fn=cmd_refine)

    s = sub.add_parser("bench", help="build budgets, and the profile of CI runs from their logs")
    s.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    s.add_argument("--root", default=".", help="the clone whose build/ holds the results and run folders")
    s.add_argument("--ci", nargs=2, action="append", metavar=("BUILD", "LABEL"),
                   help="a CI run's build folder (its ci/ and signoff/ logs) and a label; the first is profiled")
    s.add_argument("--before", nargs=3, metavar=("BUILD", "OUTPUT", "LABEL"),
                   help="an earlier CI run: its build folder, its printed output and a label")
    s.add_argument("--out", default=None, help="the report (default: ROOT/build/reports/bench.md)")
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
