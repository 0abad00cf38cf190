"""reports/cells.md: sigma tables, validation against signoff's Monte Carlo, the transistors that drive the spread,
and the cost against the brute force."""

import argparse
import json
import math
import sys
from pathlib import Path

from scipy import stats

from swems import SwemsError, files
from swems.cell import description, propagate, validation

# two-sided band of a sample SD
BAND = 0.95


class ReportError(SwemsError):
    pass


def sd_band(sd, samples, level=BAND):
    """(low, high) of the true sigma at the level, from the chi-square law of a normal sample's variance."""
    if samples < 2 or not (0 < sd < math.inf):
        raise ReportError(f"a band needs a positive SD of 2 or more samples, not {sd!r} of {samples}")
    tail = (1 - level) / 2
    return (sd * math.sqrt((samples - 1) / stats.chi2.ppf(1 - tail, samples - 1)),
            sd * math.sqrt((samples - 1) / stats.chi2.ppf(tail, samples - 1)))


def z_score(predicted, measured, samples):
    """Distance of the prediction from the sample SD in standard errors of that SD, sd / sqrt(2 (n - 1))."""
    if samples < 2 or not (0 < measured < math.inf):
        raise ReportError(f"a z-score needs a positive SD of 2 or more samples, not {measured!r} of {samples}")
    return (predicted - measured) / (measured / math.sqrt(2 * (samples - 1)))


def shares(record, table, i, j):
    """{transistor: share of the variance} at grid point (i, j), largest first."""
    sigmas = {entry["name"]: entry["sigma_v"] for entry in record["transistors"]}
    slopes = record["tables"][table]["slope_s_per_v"]
    parts = {name: (slopes[name][i][j] * sigmas[name]) ** 2 for name in sigmas}
    total = sum(parts.values())
    if not total > 0:
        raise ReportError(f"{record['arc']['name']} {table} has no variance at grid point ({i}, {j})")
    return dict(sorted(((name, value / total) for name, value in parts.items()), key=lambda pair: -pair[1]))


def bound_of(measured, table):
    """(bound in seconds, gated) of one validated figure: 15% or 0.2 ps, the larger; delays are gated."""
    from swems import signoff_config

    return (max(signoff_config.CELL_GOAL_PCT / 100 * measured, signoff_config.CELL_GOAL_PS * 1e-12),
            table.startswith("cell_"))


def figure(found, name):
    if name not in found:
        raise ReportError(f"the signoff report has no figure {name}")
    value = found[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"the signoff report's figure {name} is {value!r}, not a number")
    return float(value)


def validation_rows(cell, arcs, signoff_figures, short, samples=validation.SAMPLES):
    """One row a validated figure: point, table, predicted and measured sigma, band, error, bound, z and mean shift."""
    rows = []
    for name, table, arc, number in validation.figures(cell, arcs):
        row = f"spec.{short}.{name}"
        predicted, measured = figure(signoff_figures, f"{row}.sd"), figure(signoff_figures, f"{row}.mc_sd")
        nominal, mean = figure(signoff_figures, f"{row}.nominal"), figure(signoff_figures, f"{row}.mc_mean")
        table_nominal = figure(signoff_figures, f"{row}.table_nominal")
        bound, gated = bound_of(measured, table)
        rows.append({"arc": arc.name, "point": number, "table": table, "predicted": predicted, "measured": measured,
                     "band": sd_band(measured, samples), "error": predicted / measured - 1,
                     "of_bound": abs(predicted - measured) / bound, "gated": gated,
                     "z": z_score(predicted, measured, samples), "mean_shift": mean - nominal,
                     "table_error": table_nominal / nominal - 1,
                     "mean_band": 1.96 * measured / math.sqrt(samples)})
    return rows


def _ps(value, digits=3):
    return f"{value * 1e12:.{digits}g}"


def _grid_table(record, table):
    loads = record["index_2_pf"]
    lines = ["| slew (ns) \\ load (pF) | " + " | ".join(f"{load:g}" for load in loads) + " |",
             "|---" * (len(loads) + 1) + "|"]
    for slew, row in zip(record["index_1_ns"], record["tables"][table]["sigma"]):
        lines.append(f"| {slew:g} | " + " | ".join(_ps(value) for value in row) + " |")
    return lines


def render(cell, records, costs, signoff_figures, signoff_run, short):
    arcs = [cell.arc(name) for name in records]
    rows = validation_rows(cell, arcs, signoff_figures, short)
    misses = [row for row in rows if row["gated"] and row["of_bound"] > 1]
    lines = [f"# Cell sigma: {cell.name}", ""]
    lines += [
        f"Each arc of {cell.name} is propagated by first-order sensitivity. Every transistor takes the switching set "
        "of its flavour and geometry, a gate source at the kit's threshold sigma with the drain share that follows "
        "it, and each grid point runs one nominal copy and two copies per transistor at plus and minus one sigma, "
        f"{next(iter(records.values()))['runs_per_point']} copies in one deck for each output edge. The "
        "sigma of a table entry is the root-sum-square of the half differences. The grid runs in equal ratios over "
        "the kit's own range for the cell, and the tables are read back by bilinear interpolation.",
        "",
        "The judge is signoff's 200-sample mismatch Monte Carlo of the kit's netlist at three points per arc: the "
        "middle grid point (p0), a point off the grid in both axes (p1) and one in the last interval of both axes (p2). "
        "Delay sigma must come within 15% or 0.2 ps of it, the larger. The band of a 200-sample SD is about plus or "
        "minus 10% at 95%, so the z-score (error over the SD's standard error) is shown beside each error. Transition "
        "sigma is reported against the same bound and not gated.",
        "",
        f"Sensitivity records: {', '.join(sorted({record['run'] for record in records.values()}))} "
        f"(ngspice {next(iter(records.values()))['ngspice']}). Validation: {signoff_run}.",
        ""]

    from swems import signoff_config

    chosen = signoff_config.CI_CELL_ARCS.get(cell.name, ())
    lines += [f"CI builds the tables of {', '.join(chosen) or 'no arc'} of {cell.name} afresh on the switching sets "
              "that it has just refitted or copied, and runs its validation rows; `signoff/release.toml` holds every "
              "arc. The sample was chosen from measured costs: CI may take 4800 s of CPU on two cores, and the "
              "README gives what its run with one arc took and what the arc's tables took of it. A second arc would "
              "cost about as much again as the first, which leaves the later cells no room.", ""]
    lines += ["## Validation", "",
              "| arc | point | table | predicted (ps) | Monte Carlo (ps) | 95% band (ps) | error | of bound | z | "
              "mean shift (ps) | nominal table |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        slew, load = cell.points[row["point"]]
        mark = "" if not row["gated"] else (" (miss)" if row["of_bound"] > 1 else "")
        lines.append(f"| {row['arc']} | p{row['point']} ({slew:g} ns, {load:g} pF) | {row['table']} | "
                     f"{_ps(row['predicted'], 4)} | {_ps(row['measured'], 4)} | {_ps(row['band'][0])} to "
                     f"{_ps(row['band'][1])} | {100 * row['error']:+.1f}% | {row['of_bound']:.2f}{mark} | "
                     f"{row['z']:+.1f} | {_ps(row['mean_shift'])} ± {_ps(row['mean_band'], 2)} | "
                     f"{100 * row['table_error']:+.1f}% |")
    lines += ["", "The mean shift is the Monte Carlo mean less signoff's nominal run of the same deck, with its 95% "
              "band. The last column is the nominal table's interpolated value against that nominal run; the nominal "
              "tables are not yet what a Liberty needs, where signoff's arcs check allows 5%."]
    if misses:
        lines += ["", "Delay sigmas outside the bound: " + ", ".join(
            f"{row['arc']} p{row['point']} {row['table']} ({100 * row['error']:+.1f}%)" for row in misses) + "."]
    else:
        lines += ["", "Every validated delay sigma is inside its bound."]

    lines += ["", "## Transistors that drive the spread", "",
              "Share of each transistor in the variance at the middle grid point, largest first, with every share "
              "of 5% or more.", "", "| arc | table | shares |", "|---|---|---|"]
    middle = (len(cell.slews) // 2, len(cell.loads) // 2)
    for name, record in records.items():
        for table in propagate.TABLES:
            found = shares(record, table, *middle)
            shown = ", ".join(f"{device} {100 * share:.0f}%" for device, share in found.items() if share >= 0.05)
            lines.append(f"| {name} | {table} | {shown} |")

    lines += ["", "## Cost against the brute force", "",
              "Both sides of each row ran afresh in one command, with no cache, on the grid points of one arc. The brute "
              "force is the kit's own mismatch Monte Carlo with a fresh parse of the kit's library for every sample.",
              "", "| arc | sensitivity decks | copies | CPU (s) | Monte Carlo decks | copies | CPU (s) | ratio | run |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, cost in costs.items():
        sense, brute = cost["sensitivity"], cost["brute_force"]
        lines.append(f"| {name} | {sense['decks']} | {sense['copies']} | {sense['cpu_seconds']:.0f} | {brute['decks']} | "
                     f"{brute['copies']} | {brute['cpu_seconds']:.0f} | {cost['cpu_ratio']:.1f} | `{cost['run']}` |")

    lines += ["", "## Sigma tables", ""]
    for name, record in records.items():
        for table in propagate.TABLES:
            lines += [f"{name} {table} sigma (ps), from `{record['run']}`:", "", *_grid_table(record, table), ""]
    return "\n".join(lines).rstrip() + "\n"


def _cost(path):
    """One cost record, refused where it is garbled or lacks a figure that the report prints."""
    try:
        data = json.loads(Path(path).read_text())
        for side in ("sensitivity", "brute_force"):
            for key in ("decks", "copies", "cpu_seconds"):
                if not isinstance(data[side][key], (int, float)) or isinstance(data[side][key], bool):
                    raise TypeError(f"{side} {key} is {data[side][key]!r}")
        if not isinstance(data["cpu_ratio"], (int, float)) or not isinstance(data["run"], str):
            raise TypeError("cpu_ratio or run is garbled")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a cost record: {error}") from None
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swems.cell.report", description="reports/cells.md from the sensitivity "
                                     "records, the cost records and a signoff report of the validation rows")
    parser.add_argument("cell", help="cell name, such as sky130_fd_sc_hd__nor3_2")
    parser.add_argument("--signoff", required=True, metavar="PATH", help="report.json of the signoff run")
    parser.add_argument("--run", required=True, metavar="TEXT", help="the signoff run, as the report names it")
    parser.add_argument("--build", default="build", metavar="PATH", help="build folder (default build)")
    parser.add_argument("--cells", default="cells", metavar="PATH", help="cell descriptions (default cells)")
    parser.add_argument("--out", default="reports/cells.md", metavar="PATH", help="report (default reports/cells.md)")
    args = parser.parse_args(argv)
    try:
        cell = description.load(description.cell_path(args.cell, args.cells))
        records = {arc.name: propagate.load_record(propagate.record_path(args.build, cell.name, arc.name))
                   for arc in cell.arcs}
        costs = {}
        for arc in cell.arcs:
            path = propagate.record_path(args.build, cell.name, f"{arc.name}_cost")
            if path.is_file():
                costs[arc.name] = _cost(path)
        if not costs:
            raise ReportError(f"no cost record of any arc of {cell.name}; run swems cell-cost first")
        path = Path(args.signoff)
        if not path.is_file():
            raise ReportError(f"no signoff report at {path}")
        try:
            found = json.loads(path.read_text())["figures"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ReportError(f"{path} is not a signoff report with figures: {error}") from None
        text = render(cell, records, costs, found, args.run, cell.name.split("__")[-1])
    except SwemsError as error:
        print(f"python -m swems.cell.report: error: {error}", file=sys.stderr)
        return 2
    files.write_atomic(args.out, text)
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
