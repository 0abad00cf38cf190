"""Writes tests/cases/cells/nor3_2_a_y_middle.json, one refinement middle of nor3_2 A to Y with its four corners, from
the records of a `swems cell sky130_fd_sc_hd__nor3_2 --refine` run, for tests/test_cell_hand_checks.py.

    python tests/cases/cells/middle_excerpt.py BUILD TABLE PART
"""

import json
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__nor3_2"
ARC = "A_Y"
OUT = Path(__file__).parent / "nor3_2_a_y_middle.json"


def excerpt(build, table, part):
    folder = Path(build) / "cells" / CELL
    refinement = json.loads((folder / f"{ARC}_refine.json").read_text())
    record = json.loads((folder / f"{ARC}.json").read_text())
    worst = refinement["worst"][table][part]
    middle = next(item for item in refinement["middles"] if item["point"] == worst["point"] and item["in_index"])
    slews, loads = middle["slew"], middle["load"]
    rows = [record["index_1_ns"].index(slew) for slew in slews]
    columns = [record["index_2_pf"].index(load) for load in loads]
    corners = {name: [[record["tables"][table][name][i][j] for j in columns] for i in rows]
               for name in ("nominal", "sigma")}
    run = next(item for item in refinement["runs"] if item["point"] == worst["point"])
    return {"generated_by": f"python tests/cases/cells/middle_excerpt.py BUILD {table} {part}, from the records of "
                            f"{refinement['run']}",
            "table": table, "part": part, "middle": worst["point"], "slews": slews, "loads": loads,
            "corners": corners, "middle_nominal": run["tables"][table]["nominal"],
            "middle_slopes_s_per_v": run["tables"][table]["slope_s_per_v"], "sigma_v": refinement["sigma_v"],
            "printed": {"reading": worst["reading"], "run": worst["run"]}}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    OUT.write_text(json.dumps(excerpt(*argv), indent=1) + "\n")
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
