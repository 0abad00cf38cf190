"""Writes reports/devices.md from the cards, the run records of their fits, signoff's report and the perf records."""

import argparse
import datetime
import json
import math
import re
import statistics
import sys
from pathlib import Path

from swems import SwemsError, benches, switching_report
from swems.mismatch import card as cards
from swems.mismatch import reference as reference_module
from swems.mismatch.device import CELL_GEOMETRIES, FLAVOURS, MIRROR_GEOMETRY, geometry_key
from swems.perf import BRUTE_SEED

SOURCES = ("sigma_l", "sigma_vgs", "sigma_id")
CARD_SIGMAS = {"sigma_l": "sigma_l_nm", "sigma_vgs": "sigma_vgs_mv", "sigma_id": "sigma_id"}
GATE_PCT = 10.0
PAPER_STAGE_TWO_PCT = 5.0
PAPER_MEAN_PCT = 1.0
PREDICTED_ACCEPT_PCT = 3.5
MONTE_CARLO_SAMPLES = 1000
# the plan's measured cost of one signoff Monte Carlo sample of the six-copy cs deck, and CI's CPU budget
PLAN_DECK_SECONDS = 0.37
CI_BUDGET_SECONDS = 80 * 60

FIT_NEEDS = ("checked", "means", "bands", "misses", "accept", "scales", "variance_shares", "evaluations", "cpu_seconds",
             "stage_two")
REFERENCE_NEEDS = ("samples", "seed", "decks", "cpu_seconds")
ENTRY_NEEDS = ("sigma_vth_kit_mv", "a_vt_mv_um", "fit_benches", "benches", "stage_two_note", "stage_two_pct")
# the card keeps stage-two errors in percent to two decimals and then four significant digits
CARD_DECIMALS_PCT = 0.006
CARD_DIGITS = 6e-4
PERF_NEEDS = ("flavour", "w", "l", "samples", "reference", "brute")
RECORD_NAME = re.compile(r"^(?P<flavour>[a-z0-9_]+?)_(?P<key>w[0-9p]+_l[0-9p]+)\.json$")
DRAWS = ("delvto", "vth")
KIT_PARAMETER = re.compile(r"^[a-z_][a-z0-9_]*$")
LEFT_OUT_TEXT = re.compile(r"^(?P<figure>[a-z0-9_]+) (?P<error>[+-]?[0-9]+(?:\.[0-9]+)?)%$")
# two-sided 95% point of the normal, for the sampling band of a mean
NORMAL_95 = 1.96
FIGURES_FOLDER = "build/report"
MISS_HEAD = ["W/L (um)", "miss", "figure", "SD error (%)"]


class ReportError(SwemsError):
    pass


# inputs

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is not readable JSON: {error}") from None


def _need(table, keys, where):
    if not isinstance(table, dict):
        raise ReportError(f"{where} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ReportError(f"{where} lacks {', '.join(missing)}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where} is {value!r}, not a finite number")
    return float(value)


def kit_varies(value, where):
    """Kit parameters that a flavour's mismatch draws, from a comma list or a list of names."""
    names = value.split(",") if isinstance(value, str) else value
    if not isinstance(names, list) or not names or not all(isinstance(name, str) and KIT_PARAMETER.match(name)
                                                           for name in names):
        raise ReportError(f"{where}: kit_varies is {value!r}, not a list of kit parameters such as \"toxe,vth0,voff\"")
    return names


def check_draw(entry, where):
    """Refuses an entry whose kit_varies, draw, draw_sigma_mv or nominal_delvto_mv is garbled or out of place.

    Entries written before the vth draw lack kit_varies and draw, which is no error."""
    if "kit_varies" in entry:
        kit_varies(entry["kit_varies"], where)
    if "nominal_delvto_mv" in entry:
        _number(entry["nominal_delvto_mv"], f"{where}: nominal_delvto_mv")
    draw = entry.get("draw")
    if draw is None:
        if "draw_sigma_mv" in entry:
            raise ReportError(f"{where} has draw_sigma_mv but no draw")
        return
    if draw not in DRAWS:
        raise ReportError(f"{where}: draw is {draw!r}, not one of {', '.join(DRAWS)}")
    if draw == "delvto":
        if "draw_sigma_mv" in entry:
            raise ReportError(f"{where} draws delvto and has a draw_sigma_mv, which only a vth draw has")
        return
    if "draw_sigma_mv" not in entry:
        raise ReportError(f"{where} draws vth and lacks draw_sigma_mv")
    if _number(entry["draw_sigma_mv"], f"{where}: draw_sigma_mv") <= 0:
        raise ReportError(f"{where}: draw_sigma_mv is {entry['draw_sigma_mv']}, not above zero")
    if "nominal_delvto_mv" in entry:
        raise ReportError(f"{where} draws vth and has a nominal_delvto_mv, which only a delvto draw has")


def left_out_of(entry, where):
    """{bench: (figure, SD error in %)} of the benches left out of a card entry."""
    table = entry.get("left_out", {})
    if not isinstance(table, dict):
        raise ReportError(f"{where}: left_out is not a table")
    found = {}
    for bench, text in table.items():
        match = LEFT_OUT_TEXT.match(text) if isinstance(text, str) else None
        if not match:
            raise ReportError(f"{where}: left_out {bench} is {text!r}, not a figure and its SD error such as "
                              "\"sf_rout +40.00%\"")
        found[bench] = (match["figure"], float(match["error"]))
    return found


def read_cards(folder):
    """{flavour: card} of every card in the folder."""
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise ReportError(f"no parameter card in {folder}")
    found = {}
    for path in paths:
        card = cards.read(path)
        flavour = card["flavour"]
        if flavour not in FLAVOURS:
            raise ReportError(f"{path} is the card of {flavour!r}, which has no benches; the flavours are "
                              f"{', '.join(FLAVOURS)}")
        if flavour in found:
            raise ReportError(f"{found[flavour]['path']} and {path} are both cards of {flavour}")
        for key, entry in card["geometry"].items():
            where = f"{path}: geometry {key}"
            _need(entry, ENTRY_NEEDS, where)
            check_draw(entry, where)
            left_out_of(entry, where)
        found[flavour] = card | {"path": str(path)}
    return found


def run_of(folder, flavour, key, seed):
    """The fit record of one card entry, by the entry's reference seed, and its reference record or None."""
    path = Path(folder, f"{flavour}_{key}.json")
    record = read_json(path, f"run record of {flavour} {key}")
    found = {"path": str(path)}
    for step, needs in (("reference", REFERENCE_NEEDS), ("fit", FIT_NEEDS)):
        table = record.get(step, {})
        if not isinstance(table, dict):
            raise ReportError(f"{path}: {step} is not a table of seeds")
        # a fit that finds the reference file already written records no reference step
        if step == "reference" and not table:
            found[step] = None
            continue
        if str(seed) not in table:
            seeds = ", ".join(sorted(table)) or "none"
            raise ReportError(f"{path} holds no {step} of reference seed {seed}; it has {seeds}")
        _need(table[str(seed)], needs, f"{path}: {step} of seed {seed}")
        found[step] = table[str(seed)]
    check_fit_numbers(found["fit"], f"{path}: fit of seed {seed}")
    return found


def check_fit_numbers(fit, where):
    """Refuses a fit record whose errors, means or bands are not tables of finite numbers."""
    checked = fit["checked"]
    if not isinstance(checked, dict) or not isinstance(checked.get("two"), dict):
        raise ReportError(f"{where}: checked has no table of stage-two errors")
    for stage, errors in checked.items():
        if not isinstance(errors, dict):
            raise ReportError(f"{where}: checked {stage} is not a table")
        for name, error in errors.items():
            _number(error, f"{where}: stage {stage} error of {name}")
    if not isinstance(fit["means"], dict):
        raise ReportError(f"{where}: means is not a table")
    for name, error in fit["means"].items():
        _number(error, f"{where}: mean error of {name}")
    if not isinstance(fit["bands"], dict):
        raise ReportError(f"{where}: bands is not a table")
    for name, band in fit["bands"].items():
        _need(band, ("sd", "mean", "low", "high"), f"{where}: band of {name}")
        for field in ("sd", "mean", "low", "high"):
            _number(band[field], f"{where}: band {field} of {name}")


def check_same_run(entry, fit, where):
    """Refuses a card entry and a fit record of the same seed that come from different runs."""
    checked = fit["checked"]["two"]
    differ = [name for name, pct in entry["stage_two_pct"].items()
              if name not in checked or abs(100 * checked[name] - pct) > max(CARD_DECIMALS_PCT, CARD_DIGITS * abs(pct))]
    if differ or entry["evaluations"] != fit["evaluations"]:
        shown = differ[0] if differ else "the evaluation count"
        raise ReportError(f"{where}: the card entry and the fit record come from different runs ({shown} differs)")
    check_same_draw(entry, fit, where)


def check_same_draw(entry, fit, where):
    """Refuses a fit record whose draw, draw_sigma_mv or kit_varies is garbled or differs from the card entry's.

    Either side may be older and lack a field; only fields on both sides are compared."""
    draw = fit.get("draw")
    if draw is not None and draw not in DRAWS:
        raise ReportError(f"{where}: the fit record's draw is {draw!r}, not one of {', '.join(DRAWS)}")
    differ = None
    if draw is not None and "draw" in entry and draw != entry["draw"]:
        differ = "draw"
    sigma = fit.get("draw_sigma_mv")
    if sigma is not None:
        sigma = _number(sigma, f"{where}: the fit record's draw_sigma_mv")
    if "draw_sigma_mv" in entry and "draw_sigma_mv" in fit:
        card_sigma = entry["draw_sigma_mv"]
        if sigma is None or abs(sigma - card_sigma) > CARD_DIGITS * abs(card_sigma):
            differ = differ or "draw_sigma_mv"
    if "kit_varies" in fit:
        recorded = kit_varies(fit["kit_varies"], f"{where}: the fit record")
        if "kit_varies" in entry and recorded != kit_varies(entry["kit_varies"], where):
            differ = differ or "kit_varies"
    if differ:
        raise ReportError(f"{where}: the card entry and the fit record come from different runs ({differ} differs)")


def records_without_entry(folder, entries):
    """{(flavour, key): record} of the run records in the folder that no card entry names."""
    found = {}
    for path in sorted(Path(folder).glob("*.json")):
        match = RECORD_NAME.match(path.name)
        if not match or path.name.startswith("perf_"):
            continue
        name = (match["flavour"], match["key"])
        if name not in entries:
            found[name] = read_json(path, "run record") | {"path": str(path)}
    return found


def record_misses(record):
    """[(seed, [(figure, SD error share, kind)])] of every fit in a run record without a card entry."""
    fits = record.get("fit") if isinstance(record.get("fit"), dict) else {}
    found = []
    for seed, fit in sorted(fits.items()):
        misses = fit.get("misses") if isinstance(fit, dict) else None
        if not isinstance(misses, list):
            raise ReportError(f"{record['path']}: fit of seed {seed} lacks misses")
        rows = []
        for miss in misses:
            if not (isinstance(miss, list) and len(miss) == 3 and isinstance(miss[0], str) and isinstance(miss[2], str)):
                raise ReportError(f"{record['path']}: fit of seed {seed} has the miss {miss!r}, not [figure, error, "
                                  "kind]")
            rows.append((miss[0], _number(miss[1], f"{record['path']}: miss {miss[0]} of seed {seed}"), miss[2]))
        found.append((seed, rows))
    return found


def read_perf(folder):
    """The perf records in the folder, by file name."""
    found = []
    for path in sorted(Path(folder).glob("perf_*.json")):
        record = read_json(path, "perf record")
        _need(record, PERF_NEEDS, str(path))
        for step in ("reference", "brute"):
            _need(record[step], ("cpu_seconds", "decks"), f"{path}: {step}")
            _number(record[step]["cpu_seconds"], f"{path}: {step} cpu_seconds")
        if record["reference"]["cpu_seconds"] <= 0:
            raise ReportError(f"{path}: the reference took {record['reference']['cpu_seconds']} s of CPU, so no ratio")
        found.append(record | {"path": str(path)})
    return found


def signoff_geometry(report, key, served, path):
    """{BENCH_FIGURE: {field: value or None}} of one geometry in signoff's report.json.

    Each group of rows (Monte Carlo, prediction, law) is there whole or not at all, and every row is a number."""
    figures = report["figures"]
    if not any(name.startswith((f"spec.{key}.", f"{key}.")) for name in figures):
        raise ReportError(f"{path} has no rows of {key}")
    groups = {"monte carlo": {"mc_sd": "spec.{row}.mc_sd", "mc_mean": "spec.{row}.mc_mean"},
              "prediction": {"sd": "spec.{row}.sd", "mean": "spec.{row}.mean", "sd_error_pct": "{row}.sd_error_pct",
                             "mean_error_pct": "{row}.mean_error_pct"},
              "law": {"law_sd": "spec.{row}.law_sd", "law_sd_error_pct": "{row}.law_sd_error_pct"}}
    found = {}
    for name in served:
        for figure in benches.bench(name).figures:
            row, values = f"{key}.{name}_{figure}", {}
            for group, fields in groups.items():
                names = {field: pattern.format(row=row) for field, pattern in fields.items()}
                present = [source for source in names.values() if source in figures]
                if present and len(present) < len(names):
                    missing = [source for source in names.values() if source not in figures]
                    raise ReportError(f"{path} has the {group} rows of {row} without {', '.join(missing)}")
                for field, source in names.items():
                    values[field] = _number(figures[source], f"{path}: {source}") if present else None
            found[f"{name}_{figure}"] = values
    return found


def read_signoff(path, entries):
    """(report, {(flavour, key): rows}) of every card entry."""
    report = read_json(path, "signoff report")
    _need(report, ("name", "verdict", "figures", "checks"), str(path))
    if not isinstance(report["figures"], dict):
        raise ReportError(f"{path}: figures is not a table")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or "seconds" not in spec:
        raise ReportError(f"{path} has no spec check with its seconds")
    seconds = _number(spec["seconds"], f"{path}: seconds of the spec check")
    rows = {}
    for (flavour, key), entry in entries.items():
        served = {*entry["fit_benches"].split(","), *entry["benches"].split(",")}
        ordered = [name for name in benches.BENCHES if name in served] + sorted(served - set(benches.BENCHES))
        rows[(flavour, key)] = signoff_geometry(report, f"{flavour}_{key}", ordered, path)
    return report | {"path": str(path), "spec_seconds": seconds}, rows


# figures

def worst(errors):
    """(name, error) of the largest magnitude; the first of equal ones."""
    if not errors:
        raise ReportError("no error to pick the worst of")
    best = None
    for name, error in errors.items():
        if best is None or abs(error) > abs(best[1]):
            best = (name, error)
    return best


def within(errors, bound):
    return sum(abs(error) <= bound for error in errors)


def mean_band(sd, mean, samples):
    """Half-width in % of the 95% band of a sample mean, as a share of the mean."""
    return 100 * NORMAL_95 * sd / abs(mean) / math.sqrt(samples)


def sd_summary(errors, bands):
    """Counts, median size and worst of SD errors in %, with the median 95% band (low, high) in % of those figures
    that have one, or None without errors."""
    if not errors:
        return None
    lows = [bands[name][0] for name in errors if name in bands]
    highs = [bands[name][1] for name in errors if name in bands]
    return {"figures": len(errors), "paper": within(errors.values(), PAPER_STAGE_TWO_PCT),
            "gate": within(errors.values(), GATE_PCT),
            "median": statistics.median(abs(error) for error in errors.values()), "worst": worst(errors),
            "band": (statistics.median(lows), statistics.median(highs)) if lows else None}


def mean_summary(errors, bands):
    """Count within the paper's mean claim and worst of mean errors in %, with the median 95% band in % of those
    figures that have one, or None without errors."""
    if not errors:
        return None
    found = [bands[name] for name in errors if name in bands]
    return {"figures": len(errors), "paper": within(errors.values(), PAPER_MEAN_PCT), "worst": worst(errors),
            "band": statistics.median(found) if found else None}


class FlavourErrors:
    """SD and mean errors in % of one flavour's served figures over all its geometries, each named by geometry and
    figure, with their sampling bands."""

    def __init__(self, geometries):
        self.signoff = any(geometry.signoff is not None for geometry in geometries)
        self.own_sd, self.sd_bands, self.own_means, self.mean_bands = {}, {}, {}, {}
        self.signoff_sd, self.signoff_means, self.signoff_mean_bands = {}, {}, {}
        for geometry in geometries:
            place = geometry_text(geometry.entry["w"], geometry.entry["l"])
            for name, band in geometry.fit["bands"].items():
                self.sd_bands[f"{place} {name}"] = (100 * band["low"], 100 * band["high"])
            own_bands = geometry.mean_bands()
            for name, error in geometry.stage_two().items():
                self.own_sd[f"{place} {name}"] = 100 * error
            for name, error in geometry.own_means().items():
                self.own_means[f"{place} {name}"] = 100 * error
                if name in own_bands:
                    self.mean_bands[f"{place} {name}"] = own_bands[name]
            for name, error in geometry.signoff_sd().items():
                self.signoff_sd[f"{place} {name}"] = error
            signoff_bands = geometry.signoff_mean_bands()
            # the OTA offset sits near zero, so its relative mean error says nothing
            for name, error in geometry.predicted("mean_error_pct").items():
                if not name.endswith("_offset"):
                    self.signoff_means[f"{place} {name}"] = error
                    if name in signoff_bands:
                        self.signoff_mean_bands[f"{place} {name}"] = signoff_bands[name]

    def sd_rows(self):
        rows = [("stage two against the own reference", sd_summary(self.own_sd, self.sd_bands))]
        if self.signoff:
            rows.append(("prediction against signoff's Monte Carlo", sd_summary(self.signoff_sd, self.sd_bands)))
        return rows

    def mean_rows(self):
        rows = [("stage two against the own reference", mean_summary(self.own_means, self.mean_bands))]
        if self.signoff:
            rows.append(("prediction against signoff's Monte Carlo",
                         mean_summary(self.signoff_means, self.signoff_mean_bands)))
        return rows


def kit_a_vt(entry):
    """A_vt in mV um that the kit's own threshold sigma would give: sigma_vth_kit times sqrt(2 W L)."""
    return cards.pair_sigma(entry["sigma_vth_kit_mv"], entry["w"], entry["l"])


def gate_run(variance_shares, coupling, where):
    """(drain coupling, shares) of the gate source's one-source run whose coupling is nearest the card's."""
    runs = {}
    for key, shares in variance_shares.items():
        words = key.split()
        if words == ["sigma_vgs"]:
            runs[0.0] = shares
        elif words[:2] == ["sigma_vgs", "coupled"]:
            try:
                runs[float(words[2])] = shares
            except (ValueError, IndexError):
                raise ReportError(f"{where}: variance share {key!r} names no drain coupling") from None
    if not runs:
        raise ReportError(f"{where}: no variance share of sigma_vgs")
    nearest = min(runs, key=lambda value: abs(value - coupling))
    return nearest, runs[nearest]


def source_shares(variance_shares, scales, sigmas, where, coupling=0.0):
    """{figure: {source: share of the predicted variance}} of the figures that every used source's run covers.

    variance_shares holds each figure's variance with one source at its scale, so a source at sigma adds that
    variance times (sigma / scale) squared, and the variances of the sources add. The gate source's run is the one
    at the drain coupling nearest the card's."""
    used = {source: sigmas[source] for source in SOURCES if sigmas.get(source, 0) > 0}
    if not used:
        raise ReportError(f"{where}: every sigma is zero, so there is no variance to share")
    runs = {source: variance_shares.get(source) for source in used}
    if "sigma_vgs" in used:
        runs["sigma_vgs"] = gate_run(variance_shares, coupling, where)[1]
    missing = [source for source in used if runs[source] is None or source not in scales]
    if missing:
        raise ReportError(f"{where}: no variance share or scale of {', '.join(missing)}, which the card uses")
    names = set.intersection(*(set(shares) for shares in runs.values()))
    found = {}
    for name in sorted(names):
        parts = {}
        for source, sigma in used.items():
            scale = _number(scales[source], f"{where}: scale of {source}")
            variance = _number(runs[source][name], f"{where}: share of {source} in {name}")
            parts[source] = variance * (sigma / scale) ** 2
        total = sum(parts.values())
        if total <= 0:
            raise ReportError(f"{where}: {name} has no predicted variance")
        found[name] = {source: parts.get(source, 0.0) / total for source in SOURCES}
    return found


# text

def geometry_text(w, l):
    return f"{w:g}/{l:g}"


def key_geometry(key):
    w, l = key[1:].split("_l")
    return f"{w.replace('p', '.')}/{l.replace('p', '.')}"


def _pct(value, digits=2):
    return "-" if value is None else f"{100 * value:+.{digits}f}"


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


class Geometry:
    """One card entry with its run record and signoff rows."""

    def __init__(self, flavour, key, entry, runs, signoff=None):
        self.flavour, self.key, self.entry, self.runs, self.signoff = flavour, key, entry, runs, signoff
        self.fit, self.reference = runs["fit"], runs["reference"]
        self.fitted = entry["fit_benches"].split(",")
        self.served = list(dict.fromkeys([*self.fitted, *entry["benches"].split(",")]))
        self.left_out = entry.get("left_out", {})
        self.left_out_errors = left_out_of(entry, runs["path"])
        sigmas = {source: entry[field] for source, field in CARD_SIGMAS.items()}
        self.coupling = entry.get("id_per_vgs", 0.0)
        self.shares = source_shares(self.fit["variance_shares"], self.fit["scales"], sigmas, runs["path"],
                                    self.coupling)
        self.gate_coupling = (gate_run(self.fit["variance_shares"], self.coupling, runs["path"])[0]
                              if sigmas["sigma_vgs"] > 0 else None)
        bands = self.fit["bands"]
        self.names = [f"{name}_{figure}" for name, spec in benches.BENCHES.items()
                      if any(f"{name}_{figure}" in bands for figure in spec.figures) for figure in spec.figures]
        for name in self.names:
            if name not in self.fit["bands"]:
                raise ReportError(f"{runs['path']}: no bootstrap band of {name}")

    @property
    def label(self):
        return f"{self.flavour} {geometry_text(self.entry['w'], self.entry['l'])}"

    def role(self, bench):
        if bench in self.fitted:
            return "fit"
        if bench in self.left_out:
            return "left out"
        return "predicted" if bench in self.served else "not served"

    def served_names(self):
        return [name for name in self.names if self.role(name.rsplit("_", 1)[0]) in ("fit", "predicted")]

    def stage_two(self):
        """{figure: own stage-two SD error} of the served figures that the fit checked."""
        checked = self.fit["checked"]["two"]
        return {name: checked[name] for name in self.served_names() if name in checked}

    def own_means(self):
        return {name: self.fit["means"][name] for name in self.served_names() if name in self.fit["means"]}

    def predicted(self, field):
        """{figure: signoff figure in %} of the figures that signoff's report predicts."""
        if self.signoff is None:
            return {}
        return {name: rows[field] for name, rows in self.signoff.items() if rows[field] is not None}

    def unpredicted(self):
        if self.signoff is None:
            return []
        return [name for name in self.signoff if self.signoff[name]["sd"] is None]

    def signoff_sd(self, sd="sd", error="sd_error_pct"):
        """{figure: SD error in % of the prediction (or with sd="law_sd", error="law_sd_error_pct", of the law)
        against signoff's Monte Carlo}.

        Signoff's rows give the size of the error, and the sign is taken from which SD is the larger."""
        found = {}
        for name, rows in (self.signoff or {}).items():
            if rows[error] is None:
                continue
            if rows["mc_sd"] is None:
                raise ReportError(f"{self.label}: signoff's report has {error} of {name} without its Monte Carlo rows")
            found[name] = math.copysign(abs(rows[error]), rows[sd] - rows["mc_sd"])
        return found

    def mean_bands(self):
        """{figure: 95% band of the own reference's mean in %} of the figures whose mean is not zero."""
        samples = _number(self.entry["samples"], f"{self.label}: samples")
        if samples < 2:
            raise ReportError(f"{self.label}: the card entry has {samples:g} samples, too few for a band")
        return {name: mean_band(band["sd"], band["mean"], samples) for name, band in self.fit["bands"].items()
                if band["mean"] != 0}

    def signoff_mean_bands(self):
        """{figure: 95% band of signoff's Monte Carlo mean in %} of the figures with a nonzero Monte Carlo mean."""
        return {name: mean_band(rows["mc_sd"], rows["mc_mean"], MONTE_CARLO_SAMPLES)
                for name, rows in (self.signoff or {}).items() if rows["mc_mean"]}

    def misses(self):
        """(figure, error in %, where) of every figure over its bound, from the fit's record and from signoff."""
        found = [(name, 100 * error, f"{kind}, own reference") for name, error, kind in self.fit["misses"]]
        for fields, what in ((("sd", "sd_error_pct"), "prediction against signoff"),
                             (("law_sd", "law_sd_error_pct"), "law against signoff")):
            found += [(name, error, what) for name, error in self.signoff_sd(*fields).items() if abs(error) > GATE_PCT]
        return found


def design_lines():
    return [
        "## Design", "",
        "Each flavour and geometry sits in the paper's benches: a common-source stage with R_D of 100 ohm, 1k, 10k, "
        "100k, 1 Mohm and open (cs_100 to cs_open), the same stage of 1, 2, 4 and 8 unit devices in parallel "
        "(par1 to par8), a source follower (sf) and a common gate (cg), both fed by an ideal current source, and a "
        "five-transistor OTA (ota5) whose mirror is set per flavour in the table below. Every bench gives gm, Rout and "
        "Av at 1 kHz, and the OTA also its input offset. Each device is biased where gm/Id times the kit's threshold "
        "sigma is 0.2, with gm/Id held to 15 /V at most. The reference is 1000 samples of the kit's own mismatch "
        "Monte Carlo with fixed seeds, and its SDs carry a 95% bootstrap band.",
        "",
        "The stand-in puts three Gaussian sources on each device: sigma_l on the channel length, sigma_vgs in series "
        "with the gate and sigma_id as a share of the drain current. A drain share of id_per_vgs per volt also follows "
        "the gate source, because the kit's threshold shift moves mobility too, which a gate source alone misses in "
        "strong inversion. Stage one raises sigma_l alone until the Av SD error of the fit benches (cs_open, cs_10k, "
        "sf, cg) is under 10%, its bisection closes or sigma_l reaches its bound. Stage two fits the variances of "
        "sigma_l and sigma_vgs and the drain coupling by least squares, and adds sigma_id only where a kept fit figure "
        "stays above 5%. An sf or cg bench that the sources can't bring within the acceptance (3% at the cell "
        "geometries, 3.5% elsewhere) leaves the fit and the card. The cs fit benches always stay, and a predicted "
        "bench over 3.5% leaves the card as well. Both stages are checked against the own reference with the kit's "
        "threshold draws paired into the gate source, so their errors show the model's bias with little sampling "
        "error. Where the kit draws delvto, a device's paired draw is its delvto less the nominal device's. Where the "
        "kit draws inside the model card instead (special_nfet_01v8 varies vth0, voff and toxe), the paired draw is "
        "the shift of the device's operating-point vth from the nominal device, scaled by the SD of that shift. Each "
        "card entry names the parameters that the kit varies and its draw. The signoff run then compares fresh "
        "stand-in samples of each served bench with its own 1000-sample Monte Carlo of the committed deck, and gates "
        "each SD at 10%.",
        "",
        "The OTA's mirror is the complement flavour at the geometry below, or an ideal current mirror where the "
        "complement is not fitted. Its stand-in takes the sigmas of the mirror's card entry.",
        "",
        *mirror_lines(),
        "",
        "The share columns split each figure's predicted variance among the sources. Stage two's linear start runs "
        "each source alone at a scale (sigma_l at its bound, sigma_vgs at the kit's threshold sigma, sigma_id at 1%), "
        "and a source at sigma adds that variance times (sigma / scale) squared. The gate source's run is the one at "
        "the drain coupling nearest the card's, which each geometry names. The linear start runs the fit benches, "
        "some of its runs only those kept, so a figure that lacks the run of a source has no shares.",
        "",
    ]


def mirror_lines():
    rows = []
    for flavour, (polarity, vdd, complement) in FLAVOURS.items():
        mirror = "ideal current mirror"
        if complement is not None:
            mirror = f"{complement} at {geometry_text(*MIRROR_GEOMETRY[flavour])}"
        rows.append([flavour, f"{vdd:g}", mirror])
    return _table(["flavour", "supply (V)", "OTA mirror (W/L in um)"], rows)


def draw_text(entry):
    """The paired draw of a card entry as a table cell."""
    draw = entry.get("draw")
    if draw == "vth":
        return f"op vth, SD {entry['draw_sigma_mv']:.4g} mV"
    if draw == "delvto":
        nominal = entry.get("nominal_delvto_mv")
        return "delvto" + ("" if nominal is None else f", nominal {nominal:.4g} mV")
    return "not recorded"


def flavour_lines(flavour, card, geometries):
    lines = [f"## {flavour}", "",
             f"Card `{card['path']}`. A_vt is the pair coefficient of the fitted sigma_vgs, and the kit's A_vt is "
             "its threshold sigma times sqrt(2 W L).", ""]
    rows = []
    for geometry in geometries:
        entry = geometry.entry
        left = ", ".join(f"{name} ({text})" for name, text in geometry.left_out.items()) or "none"
        rows.append([geometry_text(entry["w"], entry["l"]), f"{entry['vgs']:.3f}", f"{entry['sigma_l_nm']:.4g}",
                     f"{entry['sigma_vgs_mv']:.4g}", f"{entry['sigma_id']:.4g}", f"{geometry.coupling:.4g}",
                     f"{entry['sigma_vth_kit_mv']:.4g}",
                     f"{entry['a_vt_mv_um']:.4g}", f"{kit_a_vt(entry):.4g}", entry["evaluations"],
                     entry["fit_benches"].replace(",", ", "), left,
                     entry["kit_varies"].replace(",", ", ") if "kit_varies" in entry else "not recorded",
                     draw_text(entry)])
    lines += _table(["W/L (um)", "abs VGS (V)", "sigma_l (nm)", "sigma_vgs (mV)", "sigma_id", "id_per_vgs (/V)",
                     "kit sigma_vth (mV)",
                     "A_vt (mV um)", "kit A_vt (mV um)", "evaluations", "fit benches", "left out", "kit varies",
                     "paired draw"], rows)
    laws = card.get("law", {})
    if laws:
        lines += ["", f"Scaling law of the card, from `swems law {flavour}`: sigma_vgs = k_vgs times the kit's sigma, "
                      "sigma_l = A_l / sqrt(W).", ""]
        rows = []
        for key, table in sorted(laws.items(), key=lambda pair: pair[1]["lmin_um"]):
            held = (f"{table['held_out_w']:g}", f"{table['held_out_sigma_vgs_mv']:.4g}",
                    f"{table['held_out_fit_sigma_vgs_mv']:.4g}") if "held_out_w" in table else ("none", "-", "-")
            rows.append([f"{table['lmin_um']:g} to {table['lmax_um']:g}", f"{table['k_vgs']:.4g}",
                         f"{table['a_l_nm_um']:.4g}", f"{table['sigma_id']:.4g}", table["widths"].replace(",", ", "),
                         *held])
        lines += _table(["L bin (um)", "k_vgs", "A_l (nm um^0.5)", "sigma_id", "widths (um)", "held-out W (um)",
                         "its sigma_vgs by the law (mV)", "its fitted sigma_vgs (mV)"], rows)
    return lines + [""]


def figure_path(folder, flavour):
    return Path(folder, f"{flavour}_sd_error.png")


def _worst_text(found, digits):
    name, error = found
    return f"{error:+.{digits}f} ({name})"


def errors_lines(with_signoff, figures):
    lines = ["Each flavour's error tables count every served figure (fit and predicted benches) of all its "
             f"geometries, against the paper's {PAPER_STAGE_TWO_PCT:g}% on SDs and {PAPER_MEAN_PCT:g}% on means and "
             f"against the {GATE_PCT:g}% gate. The SD band is the median over those figures of the 95% bootstrap band "
             "of the own reference's SD. The mean band is the median of 1.96 SD / mean / sqrt(N) over the figures, "
             "from the own reference's N samples. The misses list every geometry of the flavour without a card entry "
             "(from its run records, and the first cells' geometries without one) and every bench left out of an "
             f"entry. A histogram of each flavour's SD errors is written to `{figures}`, and it is not committed."]
    if with_signoff:
        lines[-1] += (" Signoff's report holds no SD band, so its rows show the own reference's bands of the same "
                      "figures. Both sides of that comparison are sampled, so its spread is about sqrt(2) wider. "
                      "Signoff gives the size of each SD error, and the sign here is that of the prediction's SD "
                      "against the Monte Carlo's. Its mean band is from signoff's own Monte Carlo at "
                      f"{MONTE_CARLO_SAMPLES} samples, and the OTA offset, whose mean sits near zero, is left out of "
                      f"its means. The misses also list every signoff SD error over {GATE_PCT:g}%.")
    return lines + [""]


def summary_lines(flavour, errors, histogram):
    lines = [f"### Errors of {flavour}", ""]
    rows = []
    for against, found in errors.sd_rows():
        if found is None:
            rows.append([against, "none", "-", "-", "-", "-", "-"])
            continue
        band = "-" if found["band"] is None else f"{found['band'][0]:+.2f} / {found['band'][1]:+.2f}"
        rows.append([against, found["figures"], found["paper"], found["gate"], f"{found['median']:.2f}",
                     _worst_text(found["worst"], 2), band])
    lines += _table(["SD error", "figures", f"within {PAPER_STAGE_TWO_PCT:g}%", f"within {GATE_PCT:g}%",
                     "median abs error (%)", "worst (%)", "median 95% band of the SD (%)"], rows)
    lines.append("")
    rows = []
    for against, found in errors.mean_rows():
        if found is None:
            rows.append([against, "none", "-", "-", "-"])
            continue
        band = "-" if found["band"] is None else f"+-{found['band']:.2f}"
        rows.append([against, found["figures"], found["paper"], _worst_text(found["worst"], 3), band])
    lines += _table(["mean error", "figures", f"within {PAPER_MEAN_PCT:g}%", "worst (%)",
                     "median 95% band of the mean (%)"], rows)
    lines += ["", f"Histogram of the SD errors: `{histogram}`.", ""]
    return lines


def miss_rows(flavour, geometries, records):
    """Geometries of the flavour without a card entry, benches left out of an entry and signoff SD errors over the
    gate, smallest geometry first."""
    found = []
    for (record_flavour, key), record in records.items():
        if record_flavour != flavour:
            continue
        place = key_geometry(key)
        fits = record_misses(record)
        if not fits:
            found.append((place, "no card entry, reference without a fit", "-", "-"))
        for seed, misses in fits:
            if not misses:
                found.append((place, f"no card entry, fit of seed {seed} records no miss", "-", "-"))
            for name, error, kind in misses:
                found.append((place, f"no card entry, fit of seed {seed} ({kind})", name, f"{100 * error:+.2f}"))
    for geometry in geometries:
        place = geometry_text(geometry.entry["w"], geometry.entry["l"])
        for bench, (name, error) in geometry.left_out_errors.items():
            found.append((place, f"{bench} left out of the card entry", name, f"{error:+.2f}"))
        for name, error in geometry.signoff_sd().items():
            if abs(error) > GATE_PCT:
                found.append((place, f"signoff SD error over {GATE_PCT:g}%", name, f"{error:+.2f}"))
    known = {geometry.key for geometry in geometries} | {key for name, key in records if name == flavour}
    for w, l in CELL_GEOMETRIES.get(flavour, ()):
        if geometry_key(w, l) not in known:
            found.append((geometry_text(w, l), "cell geometry without a run record", "-", "-"))

    def size(row):
        w, l = row[0].split("/")
        return float(l), float(w)

    return sorted(found, key=size)


def misses_lines(flavour, geometries, records, with_signoff):
    lines = [f"### Misses of {flavour}", ""]
    rows = miss_rows(flavour, geometries, records)
    if rows:
        return lines + _table(MISS_HEAD, rows) + [""]
    lines.append("Every geometry with a run record has a card entry and no bench is left out"
                 + (f", and no signoff SD error is over {GATE_PCT:g}%." if with_signoff else
                    ". No signoff report was given, so the signoff errors are not checked."))
    return lines + [""]


def missing_card_lines(flavour, records):
    lines = [f"## {flavour}", "", f"No card of {flavour} was given to the writer, so this flavour has no card entry: it "
                                  "is not fitted yet, or each of its fits missed."]
    rows = miss_rows(flavour, [], records)
    if rows:
        lines[-1] += " Its geometries with a run record or in the first cells:"
        lines += [""] + _table(MISS_HEAD, rows)
    return lines + [""]


def write_histogram(path, flavour, own, signoff=None):
    """PNG of the flavour's SD errors in % against the own reference, with signoff's overlaid when given."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    values = [*own, *(signoff or [])]
    low, high = min([-GATE_PCT - 2, *values]), max([GATE_PCT + 2, *values])
    width = max(1.0, (high - low) / 60)
    start = math.floor(low / width) * width
    edges = [start + width * step for step in range(int(math.ceil((high - start) / width)) + 2)]
    figure = Figure(figsize=(7, 4), layout="tight")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(own, bins=edges, color="tab:blue", alpha=0.6,
              label=f"stage two against the own reference ({len(own)} figures)")
    if signoff is not None:
        axes.hist(signoff, bins=edges, histtype="step", color="tab:orange", linewidth=1.8,
                  label=f"prediction against signoff's Monte Carlo ({len(signoff)} figures)")
    for bound, style, color, label in ((PAPER_STAGE_TWO_PCT, "--", "grey", "paper's second stage"),
                                       (GATE_PCT, "-", "tab:red", "signoff gate")):
        axes.axvline(-bound, color=color, linestyle=style)
        axes.axvline(bound, color=color, linestyle=style, label=f"{label}, +-{bound:g}%")
    axes.set_xlabel("SD error (%)")
    axes.set_ylabel("figures")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{flavour}: SD errors of the served figures")
    axes.legend(fontsize="small")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=100)
    except OSError as error:
        raise ReportError(f"can't write the histogram {path}: {error}") from None
    return path


def write_histograms(card_table, geometries, folder):
    """One histogram a flavour with a card; returns their paths."""
    written = []
    for flavour in card_table:
        errors = FlavourErrors([geometry for geometry in geometries if geometry.flavour == flavour])
        signoff = list(errors.signoff_sd.values()) if errors.signoff else None
        written.append(write_histogram(figure_path(folder, flavour), flavour, list(errors.own_sd.values()), signoff))
    return written


def geometry_lines(geometry, signoff_name):
    entry, fit = geometry.entry, geometry.fit
    drain = "entered" if entry.get("sigma_id_used") else "stayed out"
    lines = [f"### {geometry.label}", "",
             f"From `{entry['run']}` on reference seed {entry['reference_seed']} ({entry['samples']} samples a "
             f"bench, chunk k seeded {entry['reference_seed']} + k) with stand-in draw seed {entry['draw_seed']}, at "
             f"abs VGS {entry['vgs']:.3f} V. Stage one: {entry['stage_one_note']}. Stage two: "
             f"{entry['stage_two_note']} "
             f"({entry['evaluations']} evaluations in all). sigma_id {drain}, because {entry['sigma_id_reason']}."]
    varies = entry["kit_varies"].replace(",", ", ") if "kit_varies" in entry else None
    if entry.get("draw") == "vth":
        lines[-1] += (f" The kit draws {varies or 'its mismatch'} inside the model card, so the paired gate draws are "
                      f"each device's shift of operating-point vth over its SD of {entry['draw_sigma_mv']:.4g} mV.")
    elif entry.get("draw") == "delvto":
        lines[-1] += (" The paired gate draws are each device's delvto less the nominal device's"
                      + (f", and the kit varies {varies}." if varies else "."))
    if geometry.gate_coupling is not None:
        lines[-1] += (f" The gate shares come from its run at a drain coupling of {geometry.gate_coupling:.4g} /V, "
                      f"and the card's is {geometry.coupling:.4g} /V.")
    if geometry.signoff is not None:
        lines[-1] += f" The signoff columns are from `signoff run signoff/{signoff_name}.toml`."
    lines.append("")
    head = ["figure", "role", "reference SD", "band (%)", "stage one (%)", "stage two (%)", "mean (%)",
            "shares l / vgs / id (%)"]
    with_law = any(rows["law_sd"] is not None for rows in (geometry.signoff or {}).values())
    if geometry.signoff is not None:
        head += ["signoff SD error (%)", "signoff mean error (%)"] + (["law SD error (%)"] if with_law else [])
    rows = []
    for name in geometry.names:
        band = fit["bands"][name]
        shares = geometry.shares.get(name)
        row = [name, geometry.role(name.rsplit("_", 1)[0]), f"{band['sd']:.4g}",
               f"{100 * band['low']:+.1f} / {100 * band['high']:+.1f}", _pct(fit["checked"]["one"].get(name)),
               _pct(fit["checked"]["two"].get(name)), _pct(fit["means"].get(name), 3),
               " / ".join(f"{100 * shares[source]:.1f}" for source in SOURCES) if shares else "-"]
        if geometry.signoff is not None:
            found = geometry.signoff.get(name)
            fields = ("sd_error_pct", "mean_error_pct") + (("law_sd_error_pct",) if with_law else ())
            row += ["-" if found is None or found[field] is None else f"{found[field]:.2f}" for field in fields]
        rows.append(row)
    lines += _table(head, rows)
    lines += [""]
    if any(name.startswith("ota5_") for name in geometry.names):
        complement = FLAVOURS[geometry.flavour][2]
        if complement is None:
            lines += ["The fit runs no OTA for any flavour, so the OTA rows have no stage errors of their own. This "
                      "flavour's OTA has an ideal current mirror, so its prediction needs no other card.", ""]
        else:
            mirror = geometry_text(*MIRROR_GEOMETRY[geometry.flavour])
            lines += [f"The fit runs no OTA, because its stand-in needs the card entry of the mirror ({complement} at "
                      f"{mirror}), so the OTA rows have no stage errors of their own.", ""]
    missing = geometry.unpredicted()
    if missing:
        lines += [f"The signoff report holds no prediction of {', '.join(missing)}.", ""]
    misses = geometry.misses()
    if misses:
        lines += [f"Figures over their bound ({PREDICTED_ACCEPT_PCT:g}% on the own reference, {GATE_PCT:g}% against "
                  "signoff):", ""]
        rows = [[name, f"{error:+.2f}", where] for name, error, where in misses]
        lines += _table(["figure", "SD error (%)", "where"], rows)
    else:
        lines += ["No figure is over its bound."]
    return lines + [""]


def paper_lines(geometries, signoff):
    lines = ["## Against the paper", "",
             f"The paper's second stage reaches {PAPER_STAGE_TWO_PCT:g}% on SDs and claims means within "
             f"{PAPER_MEAN_PCT:g}%. The counts are of the served figures (fit and predicted benches). The own columns "
             "are the fit's stage-two check against the own reference."]
    if signoff is not None:
        lines[-1] += " The signoff columns are the prediction against signoff's Monte Carlo."
        if any(geometry.predicted("mean_error_pct").keys() & {"ota5_offset"} for geometry in geometries):
            lines[-1] += " The OTA offset sits near zero, so its relative mean error is left out of the mean count."
    lines.append("")
    head = ["flavour", "W/L (um)", "own SD within 5%", "worst own SD (%)", "own means within 1%", "worst own mean (%)"]
    if signoff is not None:
        head += ["signoff SD within 5%", "worst signoff SD (%)", "signoff means within 1%", "worst signoff mean (%)",
                 "worst law SD (%)"]
    rows = []
    for geometry in geometries:
        two, means = geometry.stage_two(), geometry.own_means()
        row = [geometry.flavour, geometry_text(geometry.entry["w"], geometry.entry["l"])]
        for values, bound in ((two, PAPER_STAGE_TWO_PCT), (means, PAPER_MEAN_PCT)):
            if values:
                name, error = worst(values)
                count = within([100 * value for value in values.values()], bound)
                digits = 2 if bound == PAPER_STAGE_TWO_PCT else 3
                row += [f"{count} of {len(values)}", f"{100 * error:+.{digits}f} ({name})"]
            else:
                row += ["none", "-"]
        if signoff is not None:
            sds = geometry.predicted("sd_error_pct")
            means = {name: value for name, value in geometry.predicted("mean_error_pct").items()
                     if not name.endswith("_offset")}
            laws = geometry.predicted("law_sd_error_pct")
            for values, bound in ((sds, PAPER_STAGE_TWO_PCT), (means, PAPER_MEAN_PCT)):
                if values:
                    name, error = worst(values)
                    row += [f"{within(values.values(), bound)} of {len(values)}", f"{error:.2f} ({name})"]
                else:
                    row += ["none", "-"]
            if laws:
                name, error = worst(laws)
                row.append(f"{error:.2f} ({name})")
            else:
                row.append("-")
        rows.append(row)
    return lines + _table(head, rows) + [""]


def unfitted_lines(records):
    """Run records that no card entry names: fits that missed, or references without a fit."""
    if not records:
        return []
    rows = []
    for (flavour, key), record in sorted(records.items()):
        fits = record_misses(record)
        if not fits:
            rows.append([flavour, key_geometry(key), ", ".join(sorted(record.get("reference", {}))) or "none",
                         "no fit record"])
        for seed, misses in fits:
            text = ", ".join(f"{name} {100 * error:+.2f}% ({kind})" for name, error, kind in misses) or "none recorded"
            rows.append([flavour, key_geometry(key), seed, text])
    return (["## Run records without a card entry", "",
             "These records name no card entry: a fit that missed on a bench that it kept writes no entry, and a "
             "reference alone has no fit yet.", ""]
            + _table(["flavour", "W/L (um)", "reference seed", "figures over the acceptance"], rows) + [""])


def performance_lines(geometries, perf, deck_cpu, report, signoff_name):
    lines = ["## Performance", ""]
    if perf:
        lines += ["`python -m swems.perf FLAVOUR W/L` runs every bench of the reference on an empty cache, then the "
                  "same number of samples as brute force, one deck a sample on the kit's full library with ngspice's "
                  f"own mismatch (reference chunk k seeded {reference_module.BASE_SEED} + k, brute-force sample k "
                  f"seeded {BRUTE_SEED} + k).", ""]
        rows = []
        for record in perf:
            ratio = record["brute"]["cpu_seconds"] / record["reference"]["cpu_seconds"]
            rows.append([record["flavour"], geometry_text(record["w"], record["l"]), record["samples"],
                         record["reference"]["decks"], f"{record['reference']['cpu_seconds']:.0f}",
                         record["brute"]["decks"], f"{record['brute']['cpu_seconds']:.0f}", f"{ratio:.1f}"])
        lines += _table(["flavour", "W/L (um)", "samples", "reference decks", "reference CPU (s)", "brute-force decks",
                         "brute-force CPU (s)", "brute force over reference"], rows)
    else:
        lines += ["The reference against the brute force was not measured in this run (no perf record in the runs "
                  "folder). The README names the last measure and its run."]
    lines.append("")
    if deck_cpu:
        rows = [[key, f"{seconds:.0f}", f"{seconds / MONTE_CARLO_SAMPLES:.2f}",
                 f"{100 * seconds / CI_BUDGET_SECONDS:.0f}"] for key, seconds in deck_cpu.items()]
        lines += [f"CPU of one signoff deck at {MONTE_CARLO_SAMPLES} samples, as given to the writer, against the "
                  f"plan's {PLAN_DECK_SECONDS} s a sample for the six-copy cs deck and CI's "
                  f"{CI_BUDGET_SECONDS // 60} minutes of CPU:", ""]
        lines += _table(["deck", "CPU (s)", "CPU a sample (s)", "share of CI's CPU (%)"], rows)
    else:
        lines += [f"One signoff deck at {MONTE_CARLO_SAMPLES} samples: not measured yet."]
    if report is not None:
        lines += ["", f"The whole spec check of `signoff run signoff/{signoff_name}.toml`, every deck's Monte Carlo "
                      f"and every command bench, took {report['spec_seconds']:.0f} s of wall time."]
    lines += ["", "CPU of the fits, from their run records. A run served from the deck cache adds no CPU. A fit that "
                  "read a reference file already written records no reference step, so its reference has no figures "
                  "here.", ""]
    rows = []
    for geometry in geometries:
        reference = geometry.reference
        decks, cpu = ((reference["decks"], f"{reference['cpu_seconds']:.0f}") if reference
                      else ("not in the run record", "not in the run record"))
        rows.append([geometry.flavour, geometry_text(geometry.entry["w"], geometry.entry["l"]), decks, cpu,
                     geometry.fit["evaluations"], f"{geometry.fit['cpu_seconds']:.0f}"])
    lines += _table(["flavour", "W/L (um)", "reference decks", "reference CPU (s)", "fit evaluations", "fit CPU (s)"],
                    rows)
    return lines + [""]


def runs_lines(card_table, geometries, perf, report, signoff_name, commit, date, command):
    lines = ["## Runs", "",
             f"Commit {commit or 'not given to the writer'}, date {date or 'not given to the writer'}. The report was "
             f"written by `{command}` from the records of these runs.", ""]
    rows = [[f"fit of {geometry.label}", f"`{geometry.entry['run']}`",
             f"reference {geometry.entry['reference_seed']} (chunk k at {geometry.entry['reference_seed']} + k), draws "
             f"{geometry.entry['draw_seed']}", geometry.runs["path"]] for geometry in geometries]
    rows += [[f"scaling law of {flavour}", f"`swems law {flavour}`", "none, it fits the card's entries", card["path"]]
             for flavour, card in sorted(card_table.items()) if card.get("law")]
    rows += [[f"perf of {record['flavour']} {geometry_text(record['w'], record['l'])}",
              f"`python -m swems.perf {record['flavour']} {geometry_text(record['w'], record['l'])}`",
              f"reference {reference_module.BASE_SEED} (chunk k at {reference_module.BASE_SEED} + k), brute force "
              f"{BRUTE_SEED} + k", record["path"]] for record in perf]
    if report is not None:
        rows.append(["signoff", f"`signoff run signoff/{signoff_name}.toml`, verdict {report['verdict']}",
                     "signoff's own Monte Carlo seeds; the prediction's as `swems predict` sets them", report["path"]])
    return lines + _table(["run", "command", "seeds", "record"], rows) + [""]


def render(card_table, geometries, records=None, report=None, perf=(), deck_cpu=None, commit=None, date=None,
           command="python -m swems.report", figures=FIGURES_FOLDER):
    signoff_name = report["name"] if report is not None else None
    switched = {flavour: card for flavour, card in card_table.items()
                if card.get("switching") or card.get("switching_misses")}
    # a card of switching sets alone has no bench set to report here
    card_table = {flavour: card for flavour, card in card_table.items() if card["geometry"]}
    known = {f"{geometry.flavour}_{geometry.key}" for geometry in geometries}
    unknown = [key for key in (deck_cpu or {}) if key not in known]
    if unknown:
        raise ReportError(f"deck CPU given for {', '.join(unknown)}, which no card entry names")
    lines = ["# Stand-in mismatch fits of the sky130 device flavours", ""] + design_lines()
    if report is None:
        lines += ["No signoff report was given to the writer, so the tables have no signoff columns.", ""]
    elif report["verdict"] != "PASS":
        lines += [f"The verdict of `signoff run signoff/{signoff_name}.toml` was {report['verdict']}. Its failing rows "
                  "are listed under their geometry. Each part that failed is left out of the signoff configurations "
                  "since that run and stands in `signoff/pending` with its measured error.", ""]
    lines += errors_lines(report is not None, figures)
    missing = [flavour for flavour in FLAVOURS if flavour not in card_table]
    if missing:
        lines += [f"No card entry, because no card was given to the writer: {', '.join(missing)}.", ""]
    for flavour in FLAVOURS:
        if flavour not in card_table:
            lines += missing_card_lines(flavour, records or {})
            continue
        chosen = [geometry for geometry in geometries if geometry.flavour == flavour]
        lines += flavour_lines(flavour, card_table[flavour], chosen)
        lines += summary_lines(flavour, FlavourErrors(chosen), figure_path(figures, flavour))
        lines += misses_lines(flavour, chosen, records or {}, report is not None)
        for geometry in chosen:
            lines += geometry_lines(geometry, signoff_name)
    lines += paper_lines(geometries, report)
    lines += unfitted_lines(records or {})
    lines += performance_lines(geometries, perf, deck_cpu or {}, report, signoff_name)
    if switched:
        lines += switching_report.lines(switched, report["path"] if report is not None else None)
    lines += runs_lines(card_table, geometries, perf, report, signoff_name, commit, date, command)
    return "\n".join(lines).rstrip() + "\n"


# command

def collect(cards_folder, runs_folder, signoff_path=None):
    """(cards, geometries, records without an entry, signoff report) read from the files."""
    card_table = read_cards(cards_folder)
    entries = {(flavour, key): entry for flavour, card in card_table.items()
               for key, entry in sorted(card["geometry"].items())}
    runs = {name: run_of(runs_folder, *name, entry["reference_seed"]) for name, entry in entries.items()}
    for name, entry in entries.items():
        check_same_run(entry, runs[name]["fit"], f"{card_table[name[0]]['path']} and {runs[name]['path']}")
    report, rows = None, {}
    if signoff_path is not None:
        report, rows = read_signoff(signoff_path, entries)
    order = sorted(entries, key=lambda name: (name[0], entries[name]["l"], entries[name]["w"]))
    geometries = [Geometry(*name, entries[name], runs[name], rows.get(name)) for name in order]
    return card_table, geometries, records_without_entry(runs_folder, entries), report


def _deck_cpu(text):
    key, _, seconds = text.partition("=")
    try:
        value = float(seconds)
    except ValueError:
        value = math.nan
    if not key or not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"want KEY=SECONDS such as nfet_01v8_w1_l0p15=420, not {text!r}")
    return key, value


def _date(text):
    try:
        datetime.date.fromisoformat(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"want a date as YYYY-MM-DD, not {text!r}") from None
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", text):
        raise argparse.ArgumentTypeError(f"want a date as YYYY-MM-DD, not {text!r}")
    return text


def _commit(text):
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise argparse.ArgumentTypeError(f"want a commit hash of 7 to 40 hex digits, not {text!r}")
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m swems.report", description=__doc__)
    parser.add_argument("--cards", default="cards", help="folder of the parameter cards (default cards)")
    parser.add_argument("--runs", default="build/runs", help="folder of the run and perf records (default build/runs)")
    parser.add_argument("--signoff", default=None,
                        help="signoff's report.json, such as build/signoff/release/report.json")
    parser.add_argument("--commit", type=_commit, default=None, help="commit that the runs were made on")
    parser.add_argument("--date", type=_date, default=None, help="date of the runs, YYYY-MM-DD")
    parser.add_argument("--deck-cpu", type=_deck_cpu, action="append", default=[],
                        help=f"CPU seconds of one signoff deck's {MONTE_CARLO_SAMPLES}-sample Monte Carlo, KEY=SECONDS")
    parser.add_argument("--out", default="reports/devices.md")
    parser.add_argument("--figures", default=FIGURES_FOLDER,
                        help=f"folder of the SD error histograms, one PNG a flavour (default {FIGURES_FOLDER})")
    args = parser.parse_args(argv)
    try:
        card_table, geometries, records, report = collect(args.cards, args.runs, args.signoff)
        text = render(card_table, geometries, records, report, read_perf(args.runs), dict(args.deck_cpu), args.commit,
                      args.date, command=" ".join(["python -m swems.report", *argv]), figures=args.figures)
        written = write_histograms({flavour: card for flavour, card in card_table.items() if card["geometry"]},
                                   geometries, args.figures)
    except SwemsError as error:
        print(f"swems report: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for path in written:
        print(f"wrote {path}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
