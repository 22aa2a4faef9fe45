# ------------------------------------------------------------------------------------------------------------
# refresh.py  Test cases cut from a plain build of ucharge
# ------------------------------------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

LIB  = "ucharge_sky130hd_plain_tt_025C_1v80"
HERE = Path(__file__).parent


# Run from the project's root after `make lib`. The committed Liberty samples in liberty/ must come from the
# same build, because the tests read both together.
def main() -> None:
    res = Path("build/results") / LIB / "sky130_fd_sc_hd__dfxtp_1.json"
    shutil.copyfile(res, HERE / "core" / res.name)
    icg = Path("build/results") / LIB / "sky130_fd_sc_hd__dlclkp_2.json"
    shutil.copyfile(icg, HERE / "core" / icg.name)
    r = json.loads(res.read_text())
    sl, ld = r["index"]["slew_ns"], r["index"]["load_pf"]
    keep_s = {f"{sl[i]:.9g}" for i in (0, 3, 6)}
    keep_c = {f"{ld[j]:.9g}" for j in (0, 3, 6)}
    lines = (Path("build/pulses") / f"{LIB}.csv").read_text().splitlines()
    head = [x for x in lines if x.startswith("#")]
    body = [x for x in lines if not x.startswith("#")]
    rows = []
    for x in body[1:]:
        f = x.split(",")
        if f[0] == "sky130_fd_sc_hd__dfxtp_1" and f[5] in keep_s and (f[2] == "" or f[6] in keep_c):
            rows.append(x)
    note = [f"# Rows cut by tests/cases/refresh.py from build/pulses/{LIB}.csv of the plain build whose",
            f"# Liberty is liberty/{LIB}.lib: every row at slews {', '.join(sorted(keep_s, key=float))} ns and,",
            f"# on output arcs, loads {', '.join(sorted(keep_c, key=float))} pF; rows unchanged."]
    out = HERE / "gates" / "pulses_dfxtp_1_plain_cut.csv"
    out.write_text("\n".join(head + note + [body[0]] + rows) + "\n")
    print(f"wrote {out} ({len(rows)} rows) and {HERE / 'core' / res.name}")


if __name__ == "__main__":
    main()
