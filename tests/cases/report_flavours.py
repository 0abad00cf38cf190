"""Writes the made-up cards, run records and signoff report of tests/cases/report_flavours for tests/test_report.py."""

import json
import sys
from pathlib import Path

from swems import benches
from swems.mismatch import card

FOLDER = Path(__file__).parent / "report_flavours"
GENERATOR = "tests/cases/report_flavours.py"
NOTE = f"Written by {GENERATOR}, made up for tests/test_report.py; its numbers come from no run."

# stage-two SD errors as shares; special_nfet_01v8 holds a case just past 5%, one just past 10% and a worst of
# the other sign just above it
SPECIAL_TWO = {"cs_100_gm": 0.0501, "cs_100_rout": -0.0499, "cs_100_av": 0.1001, "cs_10k_gm": 0.01,
               "cs_10k_rout": -0.02, "cs_10k_av": 0.015, "cs_open_gm": -0.1002, "cs_open_rout": 0.03,
               "cs_open_av": -0.005, "sf_gm": 0.02, "sf_rout": 0.025, "sf_av": -0.01,
               "cg_gm": 0.062, "cg_rout": 0.01, "cg_av": 0.01}
SPECIAL_MEANS = {"cs_100_gm": 0.0101, "cs_open_av": -0.0099, "sf_av": -0.0102}
# signoff SD errors in %, signed by the prediction's SD against signoff's Monte Carlo
SPECIAL_SIGNOFF = {"cs_100_gm": 10.01, "sf_rout": -9.99, "cs_open_av": -10.5}
HIGH_VOLTAGE_SIGNOFF = {"ota5_gm": -10.2, "cs_100_rout": 9.99}


def figures_of(names):
    return [f"{name}_{figure}" for name in names for figure in benches.bench(name).figures]


def bands(names, geometry_index):
    """Bootstrap bands that widen by 0.1% a figure, and reference SDs whose mean band halves after six figures."""
    found = {}
    for index, name in enumerate(figures_of(names)):
        mean = 10.0 if index < 6 else 20.0
        if name.endswith("_offset"):
            mean = 0.0
        found[name] = {"sd": 1.0 + 0.5 * geometry_index, "mean": mean * (1.0 + 0.5 * geometry_index),
                       "low": -(0.040 + 0.001 * index), "high": 0.044 + 0.001 * index}
    return found


def run_record(two, means, fit_benches, predicted, left_out, draw, draw_sigma_mv, nominal_delvto_mv, kit_varies, vgs,
               sigma_vth, geometry_index, reference_benches):
    fitted = {name: error for name, error in two.items() if name.rsplit("_", 1)[0] in fit_benches}
    shares = {name: 1.0 for name in fitted}
    record = {
        "reference": {"1000": {"samples": 1000, "seed": 1000, "decks": 60, "cpu_seconds": 70.0, "vgs": vgs}},
        "fit": {"1000": {
            "accept": 0.03 if geometry_index == 0 else 0.035,
            "bands": bands(reference_benches, geometry_index),
            "checked": {"one": {name: -0.3 for name in two}, "two": two},
            "means": {name: means.get(name, 0.001) for name in two},
            "misses": [[figure, error, "left out"] for figure, error in left_out.values()],
            "fit_benches": list(fit_benches), "fitted_benches": [name for name in fit_benches if name not in left_out],
            "left_out": {name: [figure.rsplit("_", 1)[1], error] for name, (figure, error) in left_out.items()},
            "predicted_benches": list(predicted),
            "scales": {"sigma_l": 10.0, "sigma_vgs": sigma_vth, "sigma_id": 0.01},
            "variance_shares": {"sigma_l": shares, "sigma_vgs": shares, "sigma_vgs coupled 0.2": shares},
            "evaluations": 14, "cpu_seconds": 90.0,
            "stage_one": {"note": "", "sources": {"sigma_l": 2.0, "sigma_vgs": 0.0, "sigma_id": 0.0}},
            "stage_two": {"note": "", "sources": {"sigma_l": 3.0, "sigma_vgs": 30.0, "sigma_id": 0.0}},
            "sigma_vth_kit_mv": sigma_vth, "vgs": vgs, "reference_seed": 1000,
            "nominal_delvto_mv": nominal_delvto_mv, "draw": draw, "draw_sigma_mv": draw_sigma_mv,
            "kit_varies": kit_varies}},
    }
    return record


def entry(w, l, vdd, vgs, sigma_vth, two, fit_benches, served, left_out, draw_fields, kit_varies, accept_pct):
    found = {"w": w, "l": l, "vdd": vdd, "temp": 25.0, "vgs": vgs, "sigma_l_nm": 3.0, "sigma_vgs_mv": 30.0,
             "sigma_id": 0.0, "id_per_vgs": 0.2, "sigma_vth_kit_mv": sigma_vth,
             "a_vt_mv_um": card.pair_sigma(30.0, w, l), "samples": 1000, "reference_seed": 1000, "draw_seed": 2000,
             "draws": "paired", "evaluations": 14, "sigma_id_used": False,
             "sigma_id_reason": "two sources held every bench kept", "stage_one_note": "reached 10% on Av",
             "stage_two_note": "converged", "run": "", "ngspice": "45", "kit_varies": kit_varies, **draw_fields,
             "accept_pct": accept_pct, "fit_benches": ",".join(name for name in fit_benches if name not in left_out),
             "benches": ",".join(served),
             "left_out": {name: f"{figure} {100 * error:+.2f}%" for name, (figure, error) in left_out.items()},
             "stage_two_pct": {name: round(100 * error, 2) for name, error in two.items()}}
    return found


def special():
    left_out = {"cg": ("cg_gm", 0.062)}
    served = ["cs_100", "cs_10k", "cs_open", "sf", "ota5"]
    fields = entry(0.36, 0.15, 1.8, 0.732, 25.0, SPECIAL_TWO, ["cs_open", "cs_10k", "sf", "cg"], served, left_out,
                   {"draw": "vth", "draw_sigma_mv": 9.5123}, "toxe,vth0,voff", 3.0)
    fields["run"] = "swems fit special_nfet_01v8 0.36/0.15"
    record = run_record(SPECIAL_TWO, SPECIAL_MEANS, ["cs_open", "cs_10k", "sf", "cg"], ["cs_100"], left_out, "vth",
                        9.5123, None, ["toxe", "vth0", "voff"], 0.732, 25.0, 0,
                        ["cs_100", "cs_10k", "cs_open", "sf", "cg", "ota5"])
    return fields, record


def high_voltage():
    two = {name: 0.01 for name in figures_of(["cs_100", "cs_10k", "cs_open", "sf", "cg"])}
    served = ["cs_100", "cs_10k", "cs_open", "sf", "cg", "ota5"]
    fields = entry(1.0, 0.5, 5.0, 1.42, 8.0, two, ["cs_open", "cs_10k", "sf", "cg"], served, {},
                   {"draw": "delvto", "nominal_delvto_mv": 0.0}, "delvto", 3.5)
    fields["run"] = "swems fit nfet_g5v0d10v5 1/0.5"
    record = run_record(two, {}, ["cs_open", "cs_10k", "sf", "cg"], ["cs_100"], {}, "delvto", None, 0.0, ["delvto"],
                        1.42, 8.0, 1, served)
    return fields, record


def signoff_rows(key, served, errors, predicted_ota):
    rows = {}
    for name in figures_of(served):
        if name.startswith("ota5_") and not predicted_ota:
            rows[f"spec.{key}.{name}.mc_sd"] = 1.0
            rows[f"spec.{key}.{name}.mc_mean"] = 0.0 if name.endswith("_offset") else 10.0
            continue
        error = errors.get(name, 2.0)
        mean = 0.0 if name.endswith("_offset") else 10.0
        rows.update({f"spec.{key}.{name}.mc_sd": 1.0, f"spec.{key}.{name}.mc_mean": mean,
                     f"spec.{key}.{name}.sd": round(1.0 + error / 100, 6), f"spec.{key}.{name}.mean": mean + 0.05,
                     f"{key}.{name}.sd_error_pct": abs(error), f"{key}.{name}.mean_error_pct": 0.5})
    return rows


def json_text(data):
    """JSON whose first line names the generator."""
    body = json.dumps(data, indent=1)
    return '{"_comment": ' + json.dumps(NOTE) + ",\n" + body[2:] + "\n"


def card_text(flavour, key, fields):
    text = card.render(flavour, "sky130A", {key: fields})
    return f"# {NOTE}\n" + text.split("\n", 1)[1]


def cases():
    """{path under FOLDER: text} of every file of the case."""
    special_entry, special_record = special()
    high_entry, high_record = high_voltage()
    figures = {**signoff_rows("special_nfet_01v8_w0p36_l0p15", ["cs_100", "cs_10k", "cs_open", "sf", "ota5"],
                              SPECIAL_SIGNOFF, predicted_ota=False),
               **signoff_rows("nfet_g5v0d10v5_w1_l0p5", ["cs_100", "cs_10k", "cs_open", "sf", "cg", "ota5"],
                              HIGH_VOLTAGE_SIGNOFF, predicted_ota=True)}
    signoff = {"version": "1.6c", "name": "release", "verdict": "FAIL", "figures": figures,
               "checks": {"spec": {"status": "fail", "seconds": 400.0, "items": [], "figures": {}, "notes": []}}}
    # a reference of a flavour without a card, whose fit has not run
    orphan = {"reference": {"1000": {"samples": 1000, "seed": 1000, "decks": 60, "cpu_seconds": 70.0}}}
    return {"cards/special_nfet_01v8.toml": card_text("special_nfet_01v8", "w0p36_l0p15", special_entry),
            "cards/nfet_g5v0d10v5.toml": card_text("nfet_g5v0d10v5", "w1_l0p5", high_entry),
            "runs/special_nfet_01v8_w0p36_l0p15.json": json_text(special_record),
            "runs/nfet_g5v0d10v5_w1_l0p5.json": json_text(high_record),
            "runs/pfet_01v8_hvt_w1_l0p5.json": json_text(orphan),
            "signoff.json": json_text(signoff)}


def main():
    for name, text in cases().items():
        path = FOLDER / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
