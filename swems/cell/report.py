"""reports/cells.md: each arc's index, sigma tables, validation against signoff's Monte Carlo split into interpolation
and the rest, the transistors that drive the spread, and the cost against the brute force."""

import argparse
import json
import math
import sys
from pathlib import Path

from scipy import stats

from swems import SwemsError, files
from swems.cell import description, propagate, refine, validation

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


def bound_of(measured):
    """Bound in seconds of one validated sigma, delay or transition: 15% or 0.2 ps, the larger."""
    from swems import signoff_config

    return max(signoff_config.CELL_GOAL_PCT / 100 * measured, signoff_config.CELL_GOAL_PS * 1e-12)


def figure(found, name):
    if name not in found:
        raise ReportError(f"the signoff report has no figure {name}")
    value = found[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"the signoff report's figure {name} is {value!r}, not a number")
    return float(value)


# signoff prints six digits, and the refinement record keeps every digit
SAME_READING = 1e-4


def validation_rows(cell, arcs, signoff_figures, short, refinements, samples=validation.SAMPLES):
    """One row a validated figure: point, table, predicted and measured sigma, band, error, bound, z, mean shift, and
    the error split at the stand-in run at the point itself (refinements {arc: refinement record})."""
    rows = []
    for name, table, arc, number in validation.figures(cell, arcs):
        row = f"spec.{short}.{name}"
        predicted, measured = figure(signoff_figures, f"{row}.sd"), figure(signoff_figures, f"{row}.mc_sd")
        nominal, mean = figure(signoff_figures, f"{row}.nominal"), figure(signoff_figures, f"{row}.mc_mean")
        table_nominal = figure(signoff_figures, f"{row}.table_nominal")
        if arc.name not in refinements:
            raise ReportError(f"{arc.name} has no refinement record")
        point = refinements[arc.name]["validation_points"][number]
        if point["point"] != list(cell.points[number]):
            raise ReportError(f"{arc.name}'s refinement record ran its validation point {number} at {point['point']}, "
                              f"and the description puts it at {list(cell.points[number])}")
        sigma = point["tables"][table]["sigma"]
        if not math.isclose(sigma["reading"], predicted, rel_tol=SAME_READING):
            raise ReportError(f"{name}: the refinement record reads {sigma['reading']:.6g} s and signoff's command "
                              f"bench printed {predicted:.6g} s, so the two come from tables of different runs")
        stand_in = sigma["run"]
        if not stand_in > 0:
            raise ReportError(f"{name}: the stand-in run at the point gives a sigma of {stand_in!r} s")
        rows.append({"arc": arc.name, "point": number, "table": table, "predicted": predicted, "measured": measured,
                     "band": sd_band(measured, samples), "error": predicted / measured - 1,
                     "of_bound": abs(predicted - measured) / bound_of(measured),
                     "z": z_score(predicted, measured, samples), "mean_shift": mean - nominal,
                     "table_error": table_nominal / nominal - 1, "mean_band": 1.96 * measured / math.sqrt(samples),
                     "stand_in": stand_in, "interpolation": predicted / stand_in - 1, "rest": stand_in / measured - 1})
    return rows


def arc_misses(rows):
    """{arc: its row furthest past the bound} of every arc with a sigma, delay or transition, past its bound."""
    found = {}
    for row in rows:
        if row["of_bound"] > 1 and (row["arc"] not in found or row["of_bound"] > found[row["arc"]]["of_bound"]):
            found[row["arc"]] = row
    return found


def _ps(value, digits=3):
    return f"{value * 1e12:.{digits}g}"


def _grid_table(record, table):
    loads = record["index_2_pf"]
    lines = ["| slew (ns) \\ load (pF) | " + " | ".join(f"{load:g}" for load in loads) + " |",
             "|---" * (len(loads) + 1) + "|"]
    for slew, row in zip(record["index_1_ns"], record["tables"][table]["sigma"]):
        lines.append(f"| {slew:g} | " + " | ".join(_ps(value) for value in row) + " |")
    return lines


def _percent(value):
    return f"{100 * value:+.1f}%"


def _node(axis, value):
    for number, node in enumerate(axis):
        if math.isclose(node, value, rel_tol=1e-9):
            return number
    raise ReportError(f"the grid point {value:g} is no node of the index {axis}")


def _index_lines(refinements):
    nominal, sigma = (refine.TRIGGERS[part] for part in ("nominal", "sigma"))
    lines = ["### Index", "",
             "Each arc's index starts from the named 5 by 5 grid. The ratio middle of every grid cell is run like a "
             "node, and where the bilinear reading of the cell's four corners misses that run by more than the trigger "
             f"({100 * nominal[0]:g}% or {nominal[1] * 1e12:g} ps on nominal delay and slew, {100 * sigma[0]:g}% or "
             f"{sigma[1] * 1e12:g} ps on their sigma, the larger in each), both axes gain the middles of that cell's "
             "intervals. The new rows and columns are run with the middles of the cells they make. Refinement stops "
             f"after {refine.ROUNDS} rounds or at {description.MOST_POINTS} points an axis, and the index is "
             "committed in the cell description, so a later run takes its nodes alone.", "",
             "| arc | index_1 (ns) | index_2 (pF) | round gains | points run | decks | CPU (s) |",
             "|---|---|---|---|---|---|---|"]
    for name, found in refinements.items():
        gains = "; ".join(f"{item['round']}: {len(item['index_1_gains'])} slews, {len(item['index_2_gains'])} loads "
                          f"({item['missed']} of {item['checked']} middles past)" for item in found["rounds"]) or "none"
        lines.append(f"| {name} | {', '.join(f'{value:g}' for value in found['index_1_ns'])} | "
                     f"{', '.join(f'{value:g}' for value in found['index_2_pf'])} | {gains} | {found['points_run']} | "
                     f"{found['decks']} | {found['cpu_seconds']:.0f} |")
    lines += ["", "The worst middle of each table on the final index, as the bilinear reading against the run at the "
              "middle and as a share of the trigger. A table still past its trigger is written as it is. The middles "
              "steer the index and are no verdict, because signoff judges the nominal tables and its Monte Carlo the "
              "sigma. The last column sets the sigma middle's error against the validation's bound of 15% or 0.2 ps, "
              "which the table alone uses up where it passes 1.", "",
              "| arc | table | nominal at | nominal error | of trigger | sigma at | sigma error | of trigger | "
              "of the validation bound |", "|---|---|---|---|---|---|---|---|---|"]
    for name, found in refinements.items():
        for table in propagate.arc_tables({"timing_type": found.get("timing_type", "combinational")}):
            cells = []
            for part in ("nominal", "sigma"):
                worst = found["worst"][table][part]
                slew, load = worst["point"]
                cells += [f"({slew:g} ns, {load:g} pF)", _percent(worst["reading"] / worst["run"] - 1),
                          f"{worst['of_trigger']:.2f}"]
            # the sigma middle against the validation's 15% or 0.2 ps, the stand-in run taken as the truth
            sigma = found["worst"][table]["sigma"]
            cells.append(f"{abs(sigma['reading'] - sigma['run']) / bound_of(sigma['run']):.2f}")
            lines.append(f"| {name} | {table} | " + " | ".join(cells) + " |")
    return lines + [""]


def _three_state_lines(cell, records):
    """How the decks of a three-state output are loaded and measured, with the capacitance that its records used."""
    from swems.cell import timing

    lines = []
    for pin in cell.three_states:
        used = {record["off_capacitance_f"].get(pin) for record in records.values() if "off_capacitance_f" in record}
        if len(used) != 1 or None in used:
            raise ReportError(f"the records of {cell.name} do not all hold one capacitance of {pin} with the driver off")
        capacitance = used.pop()
        lines += [
            f"{pin} has three states. Its load index is the whole load of the {pin} net, as OpenSTA sums it with the "
            f"driver's own pin capacitance, so each deck's capacitor is the index less {pin}'s capacitance with the "
            f"driver off, {capacitance * 1e15:.3g} fF (charge over swing, the mean over both ramps and every input "
            f"state that turns {pin} off, in BUILD/cells/{cell.name}/pins.json). An enable copy holds {pin} at the "
            f"other rail through a {timing.HOLD * 1e3:g} mS conductance that lets go "
            f"{(timing.LEAD - timing.HOLD_UNTIL[1]) * 1e12:g} ps before the related pin moves, and its delay ends "
            f"where {pin} crosses 50%. A disable copy drives {pin} into a {timing.DISABLE_PULL / 1e3:g} kOhm pull to "
            f"the other rail, and its delay ends where {pin} has moved {timing.DISABLE_MOVE:.0%} of the supply from "
            "its driven level. A disable arc has delay tables alone, 0 to Z as cell_rise and 1 to Z as cell_fall.", ""]
    return lines


def render(cell, records, costs, signoff_figures, signoff_run, short, refinements):
    arcs = [cell.arc(name) for name in records]
    for name, record in records.items():
        found = refinements.get(name)
        if found is None:
            raise ReportError(f"{name} has no refinement record; run swems cell {cell.name} --refine first")
        if [found["index_1_ns"], found["index_2_pf"]] != [record["index_1_ns"], record["index_2_pf"]]:
            raise ReportError(f"{name}'s sensitivity record is not on the index that its refinement record chose")
    rows = validation_rows(cell, arcs, signoff_figures, short, refinements)
    misses = arc_misses(rows)
    lines = [f"## {cell.name}", ""]
    lines += [
        f"Each arc of {cell.name} is propagated by first-order sensitivity. Every transistor takes the switching set "
        "of its flavour and geometry, a gate source at the kit's threshold sigma with the drain share that follows "
        "it, and each node of the arc's index runs one nominal copy and two copies per transistor at plus and minus "
        f"one sigma, {next(iter(records.values()))['runs_per_point']} copies in one deck for each output edge. The "
        "sigma of a table entry is the root-sum-square of the half differences. The index runs in equal ratios over "
        "the kit's own range for the cell, with points added where the tables bend, and the tables are read back by "
        "bilinear interpolation.",
        "",
        "The judge is signoff's 200-sample mismatch Monte Carlo of the kit's schematic netlist, which has no layout "
        "parasitics, at three points per arc: a node of the grid (p0), a point a third of the way through the second "
        "interval of both axes (p1) and one five sixths of the way through the last interval of both axes (p2), in "
        "log terms, where refinement never puts a node. Delay and transition sigma must come within 15% or 0.2 ps of "
        "it, the larger. The band of a 200-sample SD is about plus or minus 10% at 95%, so the z-score (error over the "
        "SD's standard error) is shown beside each error. Each error is split at a stand-in run at the point itself: "
        "interpolation is the table against that run, and the rest is that run against the Monte Carlo. The two parts "
        "multiply, so (1 + error) is (1 + interpolation) times (1 + rest).",
        "",
        f"Sensitivity records: {', '.join(sorted({record['run'] for record in records.values()}))} "
        f"(ngspice {next(iter(records.values()))['ngspice']}). Validation: {signoff_run}.",
        ""]

    lines += _three_state_lines(cell, records)

    from swems import signoff_config

    chosen = signoff_config.CI_CELL_ARCS.get(cell.name, ())
    lines += [f"CI builds the tables of {', '.join(chosen) or 'no arc'} of {cell.name} afresh, on the switching sets "
              "that it has just refitted or copied, at the nodes of the committed index that the readings at the "
              "validation points take (`swems cell --validation-nodes`), which read there as the whole index does. "
              "It runs the arc's validation rows, and `signoff/release.toml` holds every arc. The README gives what "
              "CI's run took and what the arc's tables took of it.", ""]
    lines += _index_lines(refinements)
    lines += ["### Validation", "",
              "| arc | point | table | predicted (ps) | stand-in at the point (ps) | Monte Carlo (ps) | 95% band (ps) | "
              "error | interpolation | rest | of bound | z | mean shift (ps) | nominal table |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        slew, load = cell.points[row["point"]]
        mark = " (miss)" if row["of_bound"] > 1 else ""
        lines.append(f"| {row['arc']} | p{row['point']} ({slew:g} ns, {load:g} pF) | {row['table']} | "
                     f"{_ps(row['predicted'], 4)} | {_ps(row['stand_in'], 4)} | {_ps(row['measured'], 4)} | "
                     f"{_ps(row['band'][0])} to {_ps(row['band'][1])} | {_percent(row['error'])} | "
                     f"{_percent(row['interpolation'])} | {_percent(row['rest'])} | {row['of_bound']:.2f}{mark} | "
                     f"{row['z']:+.1f} | {_ps(row['mean_shift'])} ± {_ps(row['mean_band'], 2)} | "
                     f"{_percent(row['table_error'])} |")
    lines += ["", "The mean shift is the Monte Carlo mean less signoff's nominal run of the same deck, with its 95% "
              "band. The last column is the nominal table's interpolated value against that nominal run."]
    if misses:
        lines += ["", "Arcs with a sigma past its bound in this run, each with the figure furthest past it: "
                  + ", ".join(f"{row['arc']} (p{row['point']} {row['table']} {_percent(row['error'])})"
                              for row in misses.values()) + "."]
    else:
        lines += ["", "Every validated sigma, delay and transition, is inside its bound in this run."]
    left = [(key.split(":")[-1], text.split(": ", 1)[1]) for key, text in signoff_config.cell_rows()
            if key.startswith(f"cell:{short}:")]
    if left:
        lines += ["", "Arcs that the release left out of a Liberty's tables (`signoff/pending`). The figures named are "
                  "reported without a bound until they pass, and the arc's other figures keep theirs.", "",
                  "| arc | measured |", "|---|---|"]
        lines += [f"| {arc} | {text} |" for arc, text in left]
    lines += ["", "### Transistors that drive the spread", "",
              "Share of each transistor in the variance at the grid point p0, largest first, with every share of 5% "
              "or more.", "", "| arc | table | shares |", "|---|---|---|"]
    for name, record in records.items():
        middle = (_node(record["index_1_ns"], cell.points[0][0]), _node(record["index_2_pf"], cell.points[0][1]))
        for table in propagate.arc_tables(record["arc"]):
            found = shares(record, table, *middle)
            shown = ", ".join(f"{device} {100 * share:.0f}%" for device, share in found.items() if share >= 0.05)
            lines.append(f"| {name} | {table} | {shown} |")

    lines += ["", "### Cost against the brute force", "",
              "Both sides of each row ran afresh in one command, with no cache, on the nodes of one arc's index as it "
              "stood then. The brute force is the kit's own mismatch Monte Carlo with a fresh parse of the kit's "
              "library for every sample.",
              "", "| arc | sensitivity decks | copies | CPU (s) | Monte Carlo decks | copies | CPU (s) | ratio | run |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, cost in costs.items():
        sense, brute = cost["sensitivity"], cost["brute_force"]
        lines.append(f"| {name} | {sense['decks']} | {sense['copies']} | {sense['cpu_seconds']:.0f} | {brute['decks']} | "
                     f"{brute['copies']} | {brute['cpu_seconds']:.0f} | {cost['cpu_ratio']:.1f} | `{cost['run']}` |")

    lines += ["", "### Sigma tables", ""]
    for name, record in records.items():
        for table in propagate.arc_tables(record["arc"]):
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


TITLE = "# Cell sigma"
INTRO = ("Each cell below has its own section, written by `python -m swems.cell.report CELL`, and the playback of "
         "every cell comes last, written by `python -m swems.cell.report --playback`. Each section names the runs "
         "that made its figures.")
PLAYBACK = "Playback"


def sections(text):
    """{heading: section text} of a report, in order, each section from its '## ' line; the title and introduction
    are refused where they differ from this version's."""
    head = f"{TITLE}\n\n{INTRO}\n"
    if not text.startswith(head):
        raise ReportError(f"the report does not begin with {TITLE!r} and this version's introduction")
    found, current = {}, None
    for line in text[len(head):].splitlines(keepends=True):
        if line.startswith("## "):
            current = line[3:].strip()
            if current in found:
                raise ReportError(f"the report has two sections {current!r}")
            found[current] = ""
            continue
        if current is None:
            if line.strip():
                raise ReportError(f"the report has {line.strip()!r} before its first section")
            continue
        found[current] += line
    return {heading: f"## {heading}\n{body}" for heading, body in found.items()}


def place(text, heading, section):
    """The report with the section under heading replaced or added; cells in the order of the configurations, then
    the playback."""
    from swems import signoff_config

    found = sections(text) if text else {}
    found[heading] = section.rstrip("\n") + "\n"
    order = list(signoff_config.CELLS) + [PLAYBACK]
    unknown = [name for name in found if name not in order]
    if unknown:
        raise ReportError(f"the report has sections {', '.join(unknown)}, which are neither cells of the "
                          "configurations nor the playback")
    return f"{TITLE}\n\n{INTRO}\n\n" + "\n".join(found[name].rstrip("\n") + "\n" for name in order if name in found)


def playback_section(records):
    """The playback of each cell {cell name: playback record}: slope, intercept and correlation of every delay against
    its prediction, with the runs and CPU that made them."""
    from swems.cell import playback

    low, high = playback.LIMITS
    lines = [f"## {PLAYBACK}", "",
             "Each arc's delays are played back sample by sample at the grid point p0. The project's own Monte Carlo of "
             "the kit's mismatch section, in a deck whose instance names it knows, reads every transistor's delvto "
             "draw with one `show m : delvto`. The draw less the instance's delvto in the nominal section, with its "
             "sign flipped for either polarity, is that transistor's gate source, and the signed sensitivities of the "
             "same point predict each sample's delay change. The slope of the Monte Carlo delays on the predictions "
             f"must lie in {low:g} to {high:g} (signoff's spec rows of the playback benches). A sign error shows as "
             "a slope far from 1 where sigma alone cannot show it.", "",
             "The Monte Carlo runs and their CPU are those of the whole cell, every arc's copies in one deck; the "
             "sensitivity runs are each arc's own.", "",
             "| cell | arc | table | slope | intercept (ps) | correlation | samples | seeds | Monte Carlo runs | CPU (s) "
             "| sensitivity runs | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    runs = []
    for name, record in records.items():
        try:
            monte_carlo = record["monte_carlo"]
            seeds = f"{monte_carlo['base_seed']} to {monte_carlo['base_seed'] + monte_carlo['samples'] - 1}"
            for arc, found in record["arcs"].items():
                sensitivity = found["sensitivity"]
                for table, figure in found["tables"].items():
                    mark = "" if low <= figure["slope"] <= high else " (outside)"
                    lines.append(f"| {name} | {arc} | {table} | {figure['slope']:.4g}{mark} | "
                                 f"{figure['intercept_s'] * 1e12:+.3g} | {figure['correlation']:.4f} | "
                                 f"{figure['samples']} | {seeds} | {_runs(monte_carlo)} | "
                                 f"{monte_carlo['cpu_seconds']:.0f} | {_runs(sensitivity)} | "
                                 f"{sensitivity['cpu_seconds']:.0f} |")
            runs.append(f"`{record['run']}` (ngspice {record['ngspice']})")
        except (KeyError, TypeError) as error:
            raise ReportError(f"the playback record of {name} is not readable: {error!r}") from None
    lines += ["", f"Records: {'; '.join(runs)}."]
    return "\n".join(lines) + "\n"


def _runs(found):
    hits = found.get("cache_hits", 0)
    return f"{found['runs']}" + (f" and {hits} from the cache" if hits else "")


def _write_section(out, heading, section):
    path = Path(out)
    text = path.read_text() if path.is_file() else ""
    files.write_atomic(path, place(text, heading, section))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swems.cell.report", description="the section of one cell in "
                                     "reports/cells.md, from its sensitivity, refinement and cost records and a signoff "
                                     "report of its validation rows; or, with --playback, the playback of every cell")
    parser.add_argument("cell", nargs="?", help="cell name, such as sky130_fd_sc_hd__nor3_2")
    parser.add_argument("--playback", action="store_true", help="the playback section, from every cell's record")
    parser.add_argument("--signoff", metavar="PATH", help="report.json of the signoff run")
    parser.add_argument("--run", metavar="TEXT", help="the signoff run, as the report names it")
    parser.add_argument("--build", default="build", metavar="PATH", help="build folder (default build)")
    parser.add_argument("--cells", default="cells", metavar="PATH", help="cell descriptions (default cells)")
    parser.add_argument("--out", default="reports/cells.md", metavar="PATH", help="report (default reports/cells.md)")
    args = parser.parse_args(argv)
    if args.playback == bool(args.cell) or (args.cell and not (args.signoff and args.run)):
        parser.error("give a cell with --signoff and --run, or --playback alone")
    try:
        if args.playback:
            from swems import signoff_config
            from swems.cell import playback

            records = {}
            for name in signoff_config.CELLS:
                path = playback.record_path(args.build, name)
                if not path.is_file():
                    raise ReportError(f"no playback record of {name} at {path}; run swems cell-playback {name} first")
                try:
                    records[name] = json.loads(path.read_text())
                except json.JSONDecodeError as error:
                    raise ReportError(f"{path} is not a playback record: {error}") from None
            heading, text = PLAYBACK, playback_section(records)
        else:
            heading, text = _cell_section(args)
        _write_section(args.out, heading, text)
    except SwemsError as error:
        print(f"python -m swems.cell.report: error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


def _cell_section(args):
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
    refinements = {arc.name: refine.load_record(refine.record_path(args.build, cell.name, arc.name), cell.name,
                                                arc.name) for arc in cell.arcs}
    return cell.name, render(cell, records, costs, found, args.run, cell.name.split("__")[-1], refinements)


if __name__ == "__main__":
    sys.exit(main())
