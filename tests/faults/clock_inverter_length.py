# ------------------------------------------------------------------------------------------------------------
# clock_inverter_length.py  Deliberate test bug: dfrtp_4 clock inverter at double length
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.characterize import _need, arc_entry, held_hidden, plan_phase1, subckt_ports, write_result
from ucharge.cli import main as ucharge_main
from ucharge.project import paths, setup_for
from ucharge.kit import Kit
from ucharge.ngspice import cores, run_jobs

CELL   = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
CLOCK  = "CLK"
OUT    = Path("build/netlists/fault") / f"{CELL}_clock_inverter_length.spice"

# first clock inverter of the kit netlist (CLK -> a_27_47#), as the kit writes it
INVERTER = {
    "X22": "X22 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
    "X24": "X24 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u",
}
KIT_LENGTH    = "l=150000u"
DOUBLE_LENGTH = "l=300000u"


# ------------------------------------------------------------------------------------------------------------
# Netlist edit
# ------------------------------------------------------------------------------------------------------------


def double_inverter_length(text: str) -> str:
    """The netlist with X22 and X24 at DOUBLE_LENGTH; each must stand once, as the kit writes it."""
    lines = text.splitlines()
    for name, kit_line in INVERTER.items():
        named = [k for k, ln in enumerate(lines) if ln.split()[:1] == [name]]
        if len(named) != 1 or lines[named[0]].strip() != kit_line:
            found = [lines[k] for k in named]
            raise UchargeError(f"clock inverter {name}: expected the one line {kit_line!r}, found {found}")
        lines[named[0]] = kit_line.replace(KIT_LENGTH, DOUBLE_LENGTH)
    return "\n".join(lines) + "\n"


def write_fault_netlist(staged: Path, out: Path) -> Path:
    text = double_inverter_length(staged.read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* deliberate test bug: {', '.join(INVERTER)} of {CELL} at {DOUBLE_LENGTH} "
                   f"(kit {KIT_LENGTH}), copied from {staged}\n" + text)
    return out


# ------------------------------------------------------------------------------------------------------------
# Arc replacement
# ------------------------------------------------------------------------------------------------------------


def replace_arcs(result: dict, new: list[dict]) -> dict:
    """The result with each arc of `new` in place of the one of the same output, pin, edge and state."""
    def ident(a):
        return a["output"], a["related_pin"], a["edge"], a["state"]

    by_id = {ident(a): a for a in new}
    old = {ident(a): a for a in result["arcs"]}
    missing = sorted(set(by_id) - set(old))
    if missing:
        raise UchargeError(f"{result['cell']}: the result has no arc {missing}")
    for k, a in by_id.items():
        if set(a) != set(old[k]):
            raise UchargeError(f"{result['cell']} arc {k}: fields {sorted(set(a) ^ set(old[k]))} differ from the result's")
    return {**result, "arcs": [by_id.get(ident(a), a) for a in result["arcs"]]}


# ------------------------------------------------------------------------------------------------------------
# Build step
# ------------------------------------------------------------------------------------------------------------

# Run by signoff as a [[fault]] build in its copy of the project, through scripts/py from the copy's root. The
# Liberty that results must fail the energy gate of dfrtp_4 at its CLK->Q events.
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="deliberate test bug: dfrtp_4 CLK->Q from a netlist whose clock "
                                             "inverter has twice the kit's length")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores this process may use)")
    args = ap.parse_args(argv)
    t0 = time.time()

    p = paths("plain", CORNER)
    res_file = p["results"] / f"{CELL}.json"
    if not res_file.is_file():
        raise UchargeError(f"{res_file} not found: the fault copy needs the build's results")

    # faulty netlist from the staged plain one
    kit = Kit()
    st = setup_for(kit, "plain", CORNER, CELL)
    st.netlist = write_fault_netlist(st.netlist, OUT)
    ports = subckt_ports(st.netlist, CELL)
    cell = load_cell(CELL, kit_ports=ports)

    # CLK->Q decks of the build, both output edges, every grid point
    jobs = plan_phase1(cell, st, ports, str(p["runs"]))
    keys = [k for k in jobs if k.startswith("arc:") and k.split(":")[2] == CLOCK]
    if sorted(k.split(":")[3] for k in keys) != ["fall", "rise"]:
        raise UchargeError(f"{CELL}: expected one {CLOCK} arc per output edge, planned {keys}")
    runs = run_jobs([jobs[k] for k in keys], args.jobs or cores())
    arcs = [arc_entry(cell, k, _need(r["results"], jobs[k].title)) for k, r in zip(keys, runs)]
    old = json.loads(res_file.read_text())
    for a in arcs:
        a["hidden_j"], a["hidden_when"] = held_hidden(cell, a, old["hidden_groups"])

    # CLK->Q arcs replaced in the result
    result = replace_arcs(old, arcs)
    result["decks"] = {**result["decks"], **{k: {"hash": r["hash"][:24], "points": len(r["results"])}
                                             for k, r in zip(keys, runs)}}
    write_result(result, res_file)
    print(f"{CELL}: {len(keys)} {CLOCK} arcs from {st.netlist} in {time.time() - t0:.0f} s", file=sys.stderr)

    # Liberty and pulse table from the results
    return ucharge_main(["write", "--netlist", "plain"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except UchargeError as e:
        print(f"clock_inverter_length: {e}", file=sys.stderr)
        sys.exit(2)
