"""The switching sets' section of reports/devices.md, from the cards and a signoff report."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from swems import SwemsError
from swems.mismatch import card as cards
from swems.mismatch import law, switching
from swems.mismatch.device import CELL_GEOMETRIES, FLAVOURS, geometry_key

HEADING = "## Switching sets"


class SwitchingReportError(SwemsError):
    pass


def _pct(value):
    return "-" if value is None else f"{value:+.2f}"


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def read_cards(folder):
    """{flavour: card} of the cards in the folder that hold switching tables."""
    found = {}
    for path in sorted(Path(folder).glob("*.toml")):
        card = cards.read(path)
        if card.get("switching") or card.get("switching_misses"):
            found[card["flavour"]] = card | {"path": str(path)}
    if not found:
        raise SwitchingReportError(f"no card in {folder} holds a switching set")
    return found


def read_signoff(path):
    """(name, verdict, figures) of signoff's report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SwitchingReportError(f"{path} is not a readable signoff report: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise SwitchingReportError(f"{path} has no table of figures")
    for name in ("name", "verdict"):
        if name not in report:
            raise SwitchingReportError(f"{path} lacks {name}")
    return report["name"], report["verdict"], report["figures"]


def signoff_errors(figures, key, path):
    """{bias: (signed SD error in %, signed law SD error in % or None)} of one geometry, or None where the report has
    no prediction rows of it; a group of rows is there whole or not at all."""
    found = {}
    for bias in switching.BIASES:
        row = f"spec.switching.{key}.{bias.name}"
        names = [f"{row}.mc_sd", f"{row}.sd"]
        present = [name for name in names if name in figures]
        if not present:
            found[bias.name] = None
            continue
        if len(present) < len(names):
            raise SwitchingReportError(f"{path} has {present[0]} without {set(names) - set(present)}")
        values = [figures[name] for name in names]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or values[0] <= 0:
            raise SwitchingReportError(f"{path}: the rows of {row} are not positive finite numbers: {values}")
        law_error = None
        if f"{row}.law_sd" in figures:
            law_error = 100 * (figures[f"{row}.law_sd"] / values[0] - 1)
        found[bias.name] = (100 * (values[1] / values[0] - 1), law_error)
    if all(value is None for value in found.values()):
        return None
    if any(value is None for value in found.values()):
        missing = [name for name, value in found.items() if value is None]
        raise SwitchingReportError(f"{path} has the switching rows of {key} without {', '.join(missing)}")
    return found


def design_lines():
    fit = ", ".join(bias.name for bias in switching.FIT)
    judged = ", ".join(bias.name for bias in switching.JUDGED)
    return [
        HEADING, "",
        "A cell transistor switches with VGS near the supply, VDS between the supply and half of it, and in a stack "
        "with its source above the rail, far from where the benches sit. Every geometry that a cell uses therefore has "
        "a second source set, the switching set. Its gate source sits at the kit's own threshold sigma, and a drain "
        "element adds the gate draw times a share times the device's own current. The share is a quadratic in u, v "
        "and t, the physical VGS, VDS and VSB over the supply, with the terms 1, u, u^2, v, t, v^2, u v and u t, and "
        f"it holds its value below u = {switching.U_FLOOR:g}. The source is the lower terminal of an nfet and the "
        "higher of a pfet, whatever the netlist calls it. One draw per device drives both sources, as the kit draws "
        "one number.",
        "",
        f"The reference is {switching.SAMPLES} single-device copies of the kit's mismatch section, every bias on the "
        "same copies, in DC operating points. The gate draws are paired with the reference's own: minus the shift of "
        "`delvto` from the nominal device, or for special_nfet_01v8 minus the shift of the operating-point vth at "
        f"{switching.DRAW.name}, whose sigma is the root-sum-square of that vth's steps under one sigma of each of the "
        "kit's draws. The share is fitted by least squares on the SD "
        f"errors at the sixteen fit biases ({fit}) and judged at four more ({judged}). Each bias is named by VGS, VDS "
        "and VSB in twelfths of the supply, so g9d8s3 is VGS 1.35 V, VDS 1.2 V and VSB 0.45 V at 1.8 V. A set is "
        f"accepted when every bias is within {100 * switching.ACCEPT:g}% of its own reference.",
        "",
        "Each geometry's table gives, at every bias, the kit's current SD as a share of its mean, the share that the "
        "set applies, and the SD errors against the own reference of the switching set, of the gate source alone at "
        "the kit's sigma, and of the bench set (its gate sigma, drain coupling, sigma_l and sigma_id) on the same "
        "paired draws. The last two columns show findings F-R6 and F-R7.", ""]


def on_state_lines(card_table):
    """The worst on-state errors of the gate source alone and of the bench set over every switching set."""
    gate, bench = [], []
    for flavour, card in card_table.items():
        for entry in card.get("switching", {}).values():
            label = f"{flavour} {entry['w']:g}/{entry['l']:g}"
            for bias in switching.BIASES:
                if bias.gate != 12:
                    continue
                gate.append((entry["gate_only_pct"][bias.name], label, bias.name))
                if "bench_set_pct" in entry:
                    bench.append((entry["bench_set_pct"][bias.name], label, bias.name))
    if not gate:
        return []
    text = "At the on-state biases (VGS at the supply) the gate source alone is off by {:+.1f}% at worst ({} at {})"
    found = text.format(*max(gate, key=lambda item: abs(item[0])))
    if bench:
        found += ", and the bench set by {:+.1f}% ({} at {})".format(*max(bench, key=lambda item: abs(item[0])))
    return [found + ".", ""]


def geometry_lines(flavour, key, entry, errors):
    label = f"{flavour} W/L = {entry['w']:g}/{entry['l']:g}"
    polarity, vdd = FLAVOURS[flavour][0], entry["vdd"]
    held = law.HELD_OUT.get(flavour)
    role = " It is held out of the switching law." if held and math.isclose(held[0], entry["w"]) and math.isclose(
        held[1], entry["l"]) else ""
    draw = (f"`delvto`, nominal {entry['nominal_draw_mv']:.4g} mV" if entry["draw"] == "delvto" else
            f"op vth at {entry.get('draw_bias', switching.DRAW.name)}, nominal {entry['nominal_draw_mv']:.4g} mV")
    lines = [f"### {label}", "",
             f"Gate sigma {entry['sigma_vgs_mv']:.4g} mV from {entry['sigma_from']}, paired draw {draw}, "
             f"reference seed {entry['reference_seed']} (chunk k at {entry['reference_seed']} + k), run "
             f"`{entry['run']}`.{role}", ""]
    shares = {}
    for bias in switching.BIASES:
        volts = bias.terminals(polarity, vdd)
        shares[bias.name] = float(switching.share_at(entry["share"], polarity, vdd, volts["drain"], volts["gate"],
                                                     volts["source"], volts["body"]))
    with_law = errors is not None and any(value[1] is not None for value in errors.values())
    head = ["bias", "use", "VGS, VDS, VSB (V)", "kit SD (%)", "share (/V)", "switching set (%)", "gate source alone (%)",
            "bench set (%)"]
    if errors is not None:
        head.append("against signoff's Monte Carlo (%)")
    if with_law:
        head.append("law against signoff's Monte Carlo (%)")
    rows = []
    bench = entry.get("bench_set_pct")
    for bias in switching.BIASES:
        name = bias.name
        vgs, vds, vsb = (share * vdd for share in bias.fractions)
        row = [name, "fit" if bias in switching.FIT else "judged", f"{vgs:.3g}, {vds:.3g}, {vsb:.3g}",
               f"{entry['kit_sd_pct'][name]:.3g}", f"{shares[name]:+.3f}", _pct(entry["errors_pct"][name]),
               _pct(entry["gate_only_pct"][name]), _pct(bench[name]) if bench else "no bench set"]
        if errors is not None:
            row.append(_pct(errors[name][0]))
        if with_law:
            row.append(_pct(errors[name][1]))
        rows.append(row)
    return lines + _table(head, rows) + [""]


def summary_lines(card_table, signoff):
    rows = []
    for flavour in FLAVOURS:
        card = card_table.get(flavour)
        if card is None:
            continue
        for key, entry in sorted(card.get("switching", {}).items(), key=lambda pair: pair[1]["w"]):
            fit = switching.worst({bias.name: entry["errors_pct"][bias.name] for bias in switching.FIT})
            judged = switching.worst({bias.name: entry["errors_pct"][bias.name] for bias in switching.JUDGED})
            found = signoff.get((flavour, key)) if signoff else None
            row = [flavour, f"{entry['w']:g}/{entry['l']:g}", f"{entry['sigma_vgs_mv']:.4g}",
                   f"{fit[1]:+.2f} ({fit[0]})", f"{judged[1]:+.2f} ({judged[0]})"]
            if signoff is not None:
                if found:
                    name, error = switching.worst({name: value[0] for name, value in found.items()})
                    row.append(f"{error:+.2f} ({name})")
                else:
                    row.append("not in the report")
            rows.append(row)
        for key, reason in sorted(card.get("switching_misses", {}).items()):
            rows.append([flavour, key, "-", f"missed: {reason}", "-"] + (["-"] if signoff is not None else []))
    head = ["flavour", "W/L (um)", "gate sigma (mV)", "worst fit bias (%)", "worst judged bias (%)"]
    if signoff is not None:
        head.append("worst against signoff's Monte Carlo (%)")
    return _table(head, rows) + [""]


def missing_lines(card_table):
    """Lines naming every geometry of the cells and the law without a switching set or a recorded miss."""
    wanted = switching.geometries(CELL_GEOMETRIES, law.HELD_OUT)
    missing = []
    for flavour, sizes in wanted.items():
        card = card_table.get(flavour, {})
        for w, l in sizes:
            key = geometry_key(w, l)
            if key not in card.get("switching", {}) and key not in card.get("switching_misses", {}):
                missing.append(f"{flavour} {w:g}/{l:g}")
    if not missing:
        return []
    return [f"No switching set and no recorded miss, so the cells that use them are refused: {', '.join(missing)}.", ""]


def lines(card_table, signoff_path=None, run=None):
    """The section's lines; signoff_path names the report.json of the run whose figures it shows, and run says which
    commit and date that run had, where the rest of the report comes from another."""
    signoff, name, verdict = None, None, None
    if signoff_path is not None:
        name, verdict, figures = read_signoff(signoff_path)
        signoff = {}
        for flavour, card in card_table.items():
            for key in card.get("switching", {}):
                signoff[(flavour, key)] = signoff_errors(figures, f"{flavour}_{key}", signoff_path)
    found = design_lines()
    if signoff is None:
        found += ["No signoff report was given to the writer, so the tables have no signoff columns.", ""]
    else:
        found += [f"The signoff columns are from `signoff run signoff/{name}.toml`{f' on {run}' if run else ''} "
                  f"(verdict {verdict}), whose "
                  f"{switching.SAMPLES}-sample Monte Carlo of the committed decks (one copy a bias) is compared with "
                  f"the switching set's prediction by Gauss-Hermite quadrature over its draw ({switching.NODES} "
                  "nodes), and for the held-out width with the switching law's. The goals bound each SD error at 10%. "
                  "Signoff's Monte Carlo is sampled, so these errors scatter by about 2.2% (one sigma) where the "
                  "paired errors do not.", ""]
    found += on_state_lines(card_table) + summary_lines(card_table, signoff) + missing_lines(card_table)
    for flavour in FLAVOURS:
        card = card_table.get(flavour)
        if card is None:
            continue
        for key, entry in sorted(card.get("switching", {}).items(), key=lambda pair: pair[1]["w"]):
            found += geometry_lines(flavour, key, entry, signoff.get((flavour, key)) if signoff else None)
    return found


def replace_section(text, section):
    """The report text with its switching section replaced, or put before its runs section, or at its end."""
    lines_ = text.splitlines()
    block = list(section)
    while block and not block[-1].strip():
        block.pop()
    block.append("")
    if HEADING in lines_:
        start = lines_.index(HEADING)
        end = next((index for index in range(start + 1, len(lines_)) if lines_[index].startswith("## ")), len(lines_))
        lines_[start:end] = block
    elif "## Runs" in lines_:
        start = lines_.index("## Runs")
        lines_[start:start] = block
    else:
        lines_ += [""] * bool(lines_ and lines_[-1].strip()) + block
    return "\n".join(lines_).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m swems.switching_report",
                                     description="writes the switching sets' section into reports/devices.md")
    parser.add_argument("--cards", default="cards", help="folder of the parameter cards (default cards)")
    parser.add_argument("--signoff", default=None,
                        help="signoff's report.json, such as build/signoff/release/report.json")
    parser.add_argument("--out", default="reports/devices.md", help="report to change (default reports/devices.md)")
    parser.add_argument("--run", default=None,
                        help="the commit and date of the signoff run, such as \"commit 830d673, 2026-12-21\"")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not out.is_file():
            raise SwitchingReportError(f"no report at {out} to put the section into; run swems report first")
        text = replace_section(out.read_text(), lines(read_cards(args.cards), args.signoff, args.run))
    except SwemsError as error:
        print(f"swems switching report: error: {error}", file=sys.stderr)
        return 2
    out.write_text(text)
    print(f"wrote the switching section of {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
