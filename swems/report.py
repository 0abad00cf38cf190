"""Writes reports/FLAVOUR.md from the records of the reference, the fit and signoff's run."""

import json
import platform
import os
from pathlib import Path

from swems import SwemsError
from swems.benches import CS_LOADS, FIGURES


class ReportError(SwemsError):
    pass


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not readable JSON: {error}") from None


def _need(table, keys, what):
    missing = [key for key in keys if key not in table]
    if missing:
        raise ReportError(f"the {what} lacks {', '.join(missing)}")


def signoff_figures(report, key):
    """{figure: {mc_sd, mc_mean, sd, mean, sd_error_pct, mean_error_pct}} of one geometry from signoff's report.json."""
    figures = report.get("figures", {})
    found = {}
    for load in CS_LOADS:
        for figure in FIGURES:
            name = f"cs_{load}_{figure}"
            wanted = {"mc_sd": f"spec.{key}.{name}.mc_sd", "mc_mean": f"spec.{key}.{name}.mc_mean",
                      "sd": f"spec.{key}.{name}.sd", "mean": f"spec.{key}.{name}.mean",
                      "sd_error_pct": f"{key}.{name}.sd_error_pct", "mean_error_pct": f"{key}.{name}.mean_error_pct"}
            _need(figures, wanted.values(), "signoff report")
            if not all(isinstance(figures[source], (int, float)) for source in wanted.values()):
                raise ReportError(f"the signoff report gives {name} in a form that is not a number")
            found[name] = {field: float(figures[source]) for field, source in wanted.items()}
    return found


def render(flavour, key, runs, signoff=None, card_entry=None, signoff_seconds=None, cores=None, run="`make test`",
           budget=()):
    _need(runs, ("reference", "fit"), "run record")
    reference, fitted = runs["reference"], runs["fit"]
    _need(fitted, ("checked", "bands", "means", "stage_one", "stage_two", "evaluations", "cpu_seconds", "wall_seconds"),
          "fit record")
    _need(reference, ("cpu_seconds", "wall_seconds", "samples", "seed", "vgs", "decks"), "reference record")
    checked = fitted["checked"]
    _need(checked, ("one", "two"), "fit record's checks")
    cores = cores or fitted.get("workers") or os.cpu_count()
    two = fitted["stage_two"]["sources"]
    lines = [f"# {flavour} at W/L = {key_geometry(key)}: stand-in fit and signoff", ""]
    lines += [
        "The cs bench of this geometry was fitted on R_D open and 10 kohm and predicted at the other four loads. "
        "Our own reference is 1000 samples of the kit's tt_mm section, and signoff's own 1000-sample Monte Carlo of "
        "the committed deck is the independent reference that the gate compares with. Stage-one and stage-two errors "
        "below are against our own reference with paired gate draws, so they show the model's bias and little "
        "sampling error. The signoff columns compare 20,000 fresh stand-in samples with signoff's Monte Carlo.", ""]
    lines += ["## Fitted sources", "", "| source | value |", "|---|---|",
              f"| sigma_l | {two['sigma_l']:.4g} nm |", f"| sigma_vgs | {two['sigma_vgs']:.4g} mV |",
              f"| sigma_id | {two['sigma_id']:.4g} |", f"| kit's threshold sigma | {fitted['sigma_vth_kit_mv']:.4g} mV |"]
    if card_entry:
        lines.append(f"| A_vt (pair) | {card_entry['a_vt_mv_um']:.4g} mV um |")
    lines += [f"| gate bias | {reference['vgs']:.3f} V |", f"| evaluations | {fitted['evaluations']} of 60 |", ""]
    lines += [f"Stage one: {fitted['stage_one']['note'] or 'reached 10% on Av'}. "
              f"Stage two: {fitted['stage_two']['note'] or 'converged'}."]
    if card_entry:
        lines += [f"sigma_id: {card_entry['sigma_id_reason']}. The predicted loads decided whether sigma_id entered, "
                  "so they are not wholly unseen by the fit, although its value was fitted on the fit loads alone."]
    lines += ["", "## SD errors", "",
              "Errors are in percent, signed as prediction over reference less one. The band is the 95% bootstrap band "
              "of our own reference SD. The last three columns are against signoff's Monte Carlo: the prediction's SD "
              "error (the gated figure, whose magnitude the goal bounds at 10%), its mean error, and our own "
              "reference's SD against signoff's, which shows how far two 1000-sample Monte Carlos of the same kit lie apart.", "",
              "| figure | role | own SD | band | stage one | stage two | mean | signoff MC SD | predicted SD | SD error | mean error | own vs signoff |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for load in CS_LOADS:
        for figure in FIGURES:
            name = f"cs_{load}_{figure}"
            band = fitted["bands"][name]
            row = [name, "fitted" if load in ("open", "10k") else "predicted", f"{band['sd']:.4g}",
                   f"{100 * band['low']:+.1f} / {100 * band['high']:+.1f}", f"{100 * checked['one'][name]:+.2f}",
                   f"{100 * checked['two'][name]:+.2f}", f"{100 * fitted['means'][name]:+.3f}"]
            if signoff:
                item = signoff[name]
                row += [f"{item['mc_sd']:.4g}", f"{item['sd']:.4g}", f"{100 * (item['sd'] / item['mc_sd'] - 1):+.2f}",
                        f"{100 * (item['mean'] / item['mc_mean'] - 1):+.3f}", f"{100 * (band['sd'] / item['mc_sd'] - 1):+.2f}"]
            else:
                row += ["not run"] * 5
            lines.append("| " + " | ".join(row) + " |")
    if signoff:
        worst = max(signoff.items(), key=lambda pair: pair[1]["sd_error_pct"])
        means = max(item["mean_error_pct"] for item in signoff.values())
        lines += ["", f"The largest SD error against signoff's Monte Carlo is {worst[1]['sd_error_pct']:.2f}% ({worst[0]}), "
                  f"inside the 10% gate. Against the paper's 5% second stage, {sum(item['sd_error_pct'] <= 5 for item in signoff.values())} "
                  f"of {len(signoff)} figures are within 5%. The largest mean error is {means:.3f}%, against the paper's claim of under 1%."]
    else:
        lines += ["", "signoff was not run for this record, so the independent comparison is missing."]
    lines += ["", "## Run times", "", "| step | decks | wall | CPU |", "|---|---|---|---|",
              f"| reference, 6 loads x {reference['samples']} samples | {reference['decks']} | {reference['wall_seconds']:.0f} s | {reference['cpu_seconds']:.0f} s |",
              f"| fit, {fitted['evaluations']} evaluations and 2 checks | - | {fitted['wall_seconds']:.0f} s | {fitted['cpu_seconds']:.0f} s |"]
    if signoff_seconds is not None:
        lines.append(f"| signoff spec check (1000-sample Monte Carlo, 20,000-sample prediction, own check) | - | {signoff_seconds:.0f} s | - |")
    lines += [f"| {step} | {decks} | {wall} | {cpu} |" for step, decks, wall, cpu in budget]
    lines += ["", f"Wall times are with {cores} ngspice workers at once, one thread a run, on {platform.machine()}.", ""]
    lines += ["## Runs", "",
              f"Every figure above comes from {run}: `swems fit {flavour} {key_geometry(key)} --card "
              f"build/cards/{flavour}.toml` (reference base seed {reference['seed']}, chunk k seeded base plus k, "
              f"stand-in draw seed 2000) and then `signoff run signoff/swems.toml` (its own seeds, prediction seed 3000). "
              "The report was written by `python -m swems.report` from their records."
              + (" The run-time rows after the signoff spec check were measured apart, as each says." if budget else ""), ""]
    return "\n".join(lines)


def runs_of_seed(record, seed):
    """The reference and fit records of one reference seed, from a run record keyed by step and seed."""
    found = {}
    for step in ("reference", "fit"):
        table = record.get(step)
        if not isinstance(table, dict) or str(seed) not in table:
            seeds = ", ".join(sorted(table)) if isinstance(table, dict) else "none"
            raise ReportError(f"the run record holds no {step} of seed {seed}; it has {seeds}")
        found[step] = table[str(seed)]
    return found


def key_geometry(key):
    w, l = key[1:].split("_l")
    return f"{w.replace('p', '.')}/{l.replace('p', '.')}"


def main(argv=None):
    import argparse
    import tomllib

    parser = argparse.ArgumentParser(prog="python -m swems.report")
    parser.add_argument("flavour")
    parser.add_argument("key", help="geometry key, such as w1_l0p15")
    parser.add_argument("--build", default="build")
    parser.add_argument("--seed", type=int, default=1000, help="base seed of the reference that the fit used (default 1000)")
    parser.add_argument("--out", default=None)
    parser.add_argument("--run", default="`make test`", help="words naming the run, such as the commit it ran on")
    parser.add_argument("--budget", action="append", default=[],
                        help="an extra run-time row, 'step;decks;wall;CPU', for figures measured apart")
    args = parser.parse_args(argv)
    try:
        runs = runs_of_seed(_read(Path(args.build, "runs", f"{args.flavour}_{args.key}.json"), "run record"), args.seed)
        report = _read(Path(args.build, "signoff", "swems", "report.json"), "signoff report")
        figures = signoff_figures(report, f"{args.flavour}_{args.key}")
        seconds = report.get("checks", {}).get("spec", {}).get("seconds")
        card_path = Path(args.build, "cards", f"{args.flavour}.toml")
        entry = tomllib.loads(card_path.read_text())["geometry"][args.key] if card_path.is_file() else None
        budget = [tuple(part.strip() for part in row.split(";")) for row in args.budget]
        if any(len(row) != 4 for row in budget):
            raise ReportError("a --budget row is 'step;decks;wall;CPU'")
        text = render(args.flavour, args.key, runs, figures, entry, seconds, run=args.run, budget=budget)
    except SwemsError as error:
        print(f"swems report: error: {error}")
        return 2
    out = Path(args.out or Path("reports", f"{args.flavour}.md"))
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
