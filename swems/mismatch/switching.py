"""Switching sets: a gate source at the kit's threshold sigma and a drain share that follows the device's bias."""

import dataclasses
import hashlib
import io
import json
import math
import time
from pathlib import Path

import numpy as np
import pandas as pd

from swems import SwemsError, benches, counted, files
from swems.mismatch import seeds

# biases as (VGS, VDS, VSB) in twelfths of the supply
FIT_BIASES = tuple((gate, drain, 0) for gate in (6, 8, 10, 12) for drain in (2, 6, 12)) + (
    (8, 6, 2), (10, 4, 2), (6, 4, 4), (8, 6, 4))
JUDGED_BIASES = ((9, 9, 0), (11, 3, 0), (7, 3, 3), (9, 8, 3))
# the draw of a flavour that varies its model card is read here, with the source at ground
DRAW_BIAS = (12, 12, 0)

SAMPLES = 1000
BASE_SEED = 5000
PREDICT_SEED = 6000
# Gauss-Hermite nodes of a prediction: 16 and 60 nodes agree within 2e-7 on the widest spread that the sets have
NODES = 24
ACCEPT = 0.035

# share = c0 + c_u u + c_uu u^2 + c_v v + c_t t + c_vv v^2 + c_uv u v + c_ut u t, per volt of the gate draw, where
# u, v and t are VGS, VDS and VSB over the supply
TERMS = ("c0", "c_u", "c_uu", "c_v", "c_t", "c_vv", "c_uv", "c_ut")
FORM = "quadratic"
# smoothing of the physical source and of |VDS|, in volts
SMOOTH_V = 0.01
# Below this VGS share of the supply the share holds its value, because the fit biases start at half the supply
# and a quadratic would run away in an off device. U_SOFT rounds the corner.
U_FLOOR = 0.4
U_SOFT = 0.02
# digits of a coefficient in the card and the decks
DIGITS = 4
# Gauss-Newton steps of the share's least squares
FIT_STEPS = 200


class SwitchingError(SwemsError):
    pass


def geometries(cells, held_out):
    """{flavour: [(W, L), ...]} of the switching sets: every geometry that the cells use and the scaling law's
    held-out width, whose law is judged against its own reference."""
    found = {flavour: list(sizes) for flavour, sizes in cells.items()}
    for flavour, size in held_out.items():
        if flavour in found and not any(math.isclose(size[0], w) and math.isclose(size[1], l) for w, l in found[flavour]):
            found[flavour].append(size)
    return {flavour: sorted(sizes, key=lambda size: (size[1], size[0])) for flavour, sizes in found.items()}


@dataclasses.dataclass(frozen=True)
class Bias:
    """(VGS, VDS, VSB) of one device in twelfths of its supply."""

    gate: int
    drain: int
    body: int

    @property
    def name(self):
        return f"g{self.gate}d{self.drain}s{self.body}"

    @property
    def fractions(self):
        return self.gate / 12, self.drain / 12, self.body / 12

    def text(self, vdd):
        vgs, vds, vsb = (share * vdd for share in self.fractions)
        return f"VGS {vgs:.4g} V, VDS {vds:.4g} V, VSB {vsb:.4g} V"

    def terminals(self, polarity, vdd):
        """{gate, drain, source, body} in volts from ground; the bulk sits on its rail."""
        if polarity not in ("n", "p"):
            raise SwitchingError(f"polarity is n or p, not {polarity!r}")
        vgs, vds, vsb = (share * vdd for share in self.fractions)
        if min(vgs, vds, vsb) < 0 or vsb + max(vgs, vds) > vdd * (1 + 1e-9):
            raise SwitchingError(f"bias {self.name} ({self.text(vdd)}) puts a terminal outside the {vdd:g} V supply")
        if polarity == "n":
            return {"gate": vsb + vgs, "drain": vsb + vds, "source": vsb, "body": 0.0}
        return {"gate": vdd - vsb - vgs, "drain": vdd - vsb - vds, "source": vdd - vsb, "body": vdd}


FIT = tuple(Bias(*values) for values in FIT_BIASES)
JUDGED = tuple(Bias(*values) for values in JUDGED_BIASES)
BIASES = FIT + JUDGED
DRAW = Bias(*DRAW_BIAS)


def check_count(fit_biases, terms):
    """Refuses a fit with fewer than twice as many biases as the share has coefficients."""
    if len(fit_biases) < 2 * len(terms):
        raise SwitchingError(f"the share has {len(terms)} coefficients, so its fit needs {2 * len(terms)} biases, "
                             f"not {len(fit_biases)}")


check_count(FIT, TERMS)


def bias_named(name):
    for bias in BIASES:
        if bias.name == name:
            return bias
    raise SwitchingError(f"no bias {name!r}; the biases are {', '.join(bias.name for bias in BIASES)}")


@dataclasses.dataclass
class Node:
    """Terminal voltages of a bias, as the deck writes them."""

    gate: str
    drain: str
    source: str
    body: str


@dataclasses.dataclass
class DeckBias:
    name: str
    nodes: Node
    text: str


def deck_biases(polarity, vdd, chosen=BIASES):
    found = []
    for bias in chosen:
        volts = bias.terminals(polarity, vdd)
        found.append(DeckBias(bias.name, Node(**{key: f"{value:.6g}" for key, value in volts.items()}),
                              bias.text(vdd)))
    return found


# share

def _smooth_min(a, b):
    return (a + b - np.sqrt((a - b) ** 2 + SMOOTH_V ** 2)) / 2


def _smooth_max(a, b):
    return (a + b + np.sqrt((a - b) ** 2 + SMOOTH_V ** 2)) / 2


def variables(polarity, vdd, drain, gate, source, body):
    """(u, v, t) of the share at node voltages: VGS (held at U_FLOOR from below), VDS and VSB over the supply, with
    the source taken as the lower terminal of an nfet and the higher of a pfet, whatever the netlist calls it."""
    drain, gate, source, body = (np.asarray(value, dtype=float) for value in (drain, gate, source, body))
    if polarity == "n":
        low = _smooth_min(drain, source)
        vgs, vsb = gate - low, low - body
    elif polarity == "p":
        high = _smooth_max(drain, source)
        vgs, vsb = high - gate, body - high
    else:
        raise SwitchingError(f"polarity is n or p, not {polarity!r}")
    u = vgs / vdd
    u = (u + U_FLOOR + np.sqrt((u - U_FLOOR) ** 2 + U_SOFT ** 2)) / 2
    v = np.sqrt((drain - source) ** 2 + SMOOTH_V ** 2) / vdd
    return u, v, vsb / vdd


def features(u, v, t):
    """Columns of the share's terms, in the order of TERMS."""
    return np.stack([np.ones_like(u), u, u * u, v, t, v * v, u * v, u * t], axis=-1)


def share_at(coefficients, polarity, vdd, drain, gate, source, body):
    """Drain share per volt of the gate draw at node voltages, as the deck's B source computes it."""
    values = np.array([coefficients[term] for term in TERMS], dtype=float)
    return features(*variables(polarity, vdd, drain, gate, source, body)) @ values


def bias_features(polarity, vdd, chosen=BIASES):
    rows = []
    for bias in chosen:
        volts = bias.terminals(polarity, vdd)
        rows.append(features(*variables(polarity, vdd, volts["drain"], volts["gate"], volts["source"], volts["body"])))
    return np.array(rows)


def element(coefficients, polarity, vdd, name, gate_volts, drain, gate, source, body):
    """ngspice lines of the drain share of one device, the same function as share_at: three B sources hold u, v and
    t on nodes of their own, so the share's sum reads each once, and the share's B source carries the gate draw times
    the share times the current through the sense source vi_NAME."""
    smooth = f"{SMOOTH_V:g}*{SMOOTH_V:g}"
    spread = f"sqrt((v({drain})-v({source}))*(v({drain})-v({source}))+{smooth})"
    if polarity == "n":
        end = f"((v({drain})+v({source})-{spread})/2)"
        vgs, vsb = f"v({gate})-{end}", f"{end}-v({body})"
    elif polarity == "p":
        end = f"((v({drain})+v({source})+{spread})/2)"
        vgs, vsb = f"{end}-v({gate})", f"v({body})-{end}"
    else:
        raise SwitchingError(f"polarity is n or p, not {polarity!r}")
    raw = f"({vgs})/{vdd:g}"
    u, v, t = (f"v(s{letter}_{name})" for letter in "uvt")
    terms = {"c0": "1", "c_u": u, "c_uu": f"{u}*{u}", "c_v": v, "c_t": t, "c_vv": f"{v}*{v}", "c_uv": f"{u}*{v}",
             "c_ut": f"{u}*{t}"}
    total = "+".join(f"({coefficients[term]:.{DIGITS}g})*{terms[term]}" for term in TERMS)
    return [f"bsu_{name} su_{name} 0 v = ({raw}+{U_FLOOR:g}+sqrt(({raw}-{U_FLOOR:g})*({raw}-{U_FLOOR:g})"
            f"+{U_SOFT:g}*{U_SOFT:g}))/2",
            f"bsv_{name} sv_{name} 0 v = {spread}/{vdd:g}",
            f"bst_{name} st_{name} 0 v = ({vsb})/{vdd:g}",
            f"b_{name} {drain} {source} i = {gate_volts} * ({total}) * i(vi_{name})"]


def rounded(coefficients):
    return {term: float(f"{coefficients[term]:.{DIGITS}g}") for term in TERMS}


# decks

@dataclasses.dataclass
class Part:
    """One single-device copy: its size, gate source in volts, and drain share, either the switching set's
    coefficients (share) or the bench set's constant gain."""

    tag: str
    flavour: str
    w: float
    l: float
    polarity: str
    vdd: float
    gate: float = None
    share: dict = None
    gain: float = None


def _share_lines(part, name, drain, gate, source, body):
    return "\n".join(element(part.share, part.polarity, part.vdd, name, part.gate, drain, gate, source, body))


benches._environment.globals["share_lines"] = _share_lines


def render(*, title, models_line, copies, polarity, vdd, temp=25, seed=None, draw=None, chosen=BIASES):
    """Deck of single-device copies stepped through the biases; draw names an instance parameter to read at
    DRAW."""
    if draw is not None and draw not in benches.DRAWS:
        raise SwitchingError(f"a threshold draw is read as one of {', '.join(benches.DRAWS)}, not {draw!r}")
    return benches._environment.get_template("switching.sp.j2").render(
        title=title, models_line=models_line, copies=copies, biases=deck_biases(polarity, vdd, chosen), temp=temp,
        seed=seed, draw=draw, draw_bias=DRAW.name)


def measures(copies, draw=None, chosen=BIASES):
    names = [f"{bias.name}_{copy.tag}" for bias in chosen for copy in copies]
    if draw is not None:
        names += [f"{draw}_{copy.tag}" for copy in copies]
    return names


def current_columns(chosen=BIASES):
    return [f"id_{bias.name}" for bias in chosen]


def _run_copies(runner, device, chunks, mismatch, label, seeds_of=None, draw=None, chosen=BIASES, models=None):
    """Runs chunks of copies, on the device's model file with mismatch on or off unless models is given; returns
    (currents, a row a copy and a column a chosen bias, draws or None)."""
    models = models or device.models(mismatch)
    jobs = []
    for number, copies in enumerate(chunks):
        seed = seeds_of(number) if seeds_of else None
        deck = render(title=f"swems switching {label} {device.label} chunk {number}", models_line=".include models.spice",
                      copies=copies, polarity=device.polarity, vdd=device.vdd, temp=device.temp, seed=seed, draw=draw,
                      chosen=chosen)
        jobs.append((deck, models, measures(copies, draw, chosen)))
    results = runner.map(jobs, f"switching {label} {device.label}")
    currents, draws = [], []
    for copies, values in zip(chunks, results):
        currents += [[values[f"{bias.name}_{copy.tag}"] for bias in chosen] for copy in copies]
        if draw is not None:
            draws += [values[f"{draw}_{copy.tag}"] for copy in copies]
    return np.array(currents, dtype=float), (np.array(draws, dtype=float) if draw is not None else None)


def _chunks(parts, size=benches.MAX_TRANSISTORS):
    return [parts[first:first + size] for first in range(0, len(parts), size)]


def _plain(device, count, **fields):
    return [Part(f"c{index}", device.flavour, device.w, device.l, device.polarity, device.vdd, **fields)
            for index in range(count)]


# reference

def reference(runner, device, samples=SAMPLES, base_seed=BASE_SEED):
    """DataFrame with a row per kit sample: sample, chunk, seed, the device's threshold draw and its current at every
    bias, every bias on the same copy."""
    if samples < 2:
        raise SwitchingError(f"a switching reference needs 2 or more samples, not {samples}")
    plan = [min(benches.MAX_TRANSISTORS, samples - first) for first in range(0, samples, benches.MAX_TRANSISTORS)]
    chunks = [_plain(device, size) for size in plan]
    started = time.time()
    currents, draws = _run_copies(runner, device, chunks, True, "reference", lambda number: seeds.chunk_seed(base_seed, number),
                                  draw=device.draw)
    numbers = [number for number, size in enumerate(plan) for _ in range(size)]
    frame = pd.DataFrame(currents, columns=current_columns())
    frame.insert(0, device.draw, draws)
    frame.insert(0, "seed", [seeds.chunk_seed(base_seed, number) for number in numbers])
    frame.insert(0, "chunk", numbers)
    frame.insert(0, "sample", range(samples))
    check(frame)
    frame.attrs["wall_seconds"] = time.time() - started
    return frame


def draw_of(frame):
    found = [draw for draw in benches.DRAWS if draw in frame.columns]
    if len(found) != 1:
        raise SwitchingError(f"the switching reference holds threshold draws as {' and '.join(found) or 'neither'} of "
                             f"{', '.join(benches.DRAWS)}; it needs one")
    return found[0]


def check(frame):
    """Refuses a switching reference with missing columns, values that are not finite, repeated chunks or a bias
    without spread."""
    if frame.empty:
        raise SwitchingError("the switching reference holds no sample")
    wanted = ["sample", "chunk", "seed", *current_columns()]
    missing = [name for name in wanted if name not in frame.columns]
    if missing:
        raise SwitchingError(f"the switching reference lacks the columns {', '.join(missing)}")
    draw = draw_of(frame)
    for column in [draw, *current_columns()]:
        values = pd.to_numeric(frame[column], errors="coerce").to_numpy(dtype=float)
        if not np.all(np.isfinite(values)):
            raise SwitchingError(f"{column} of the switching reference has a value that is not a finite number")
        if len(values) < 2 or np.ptp(values) == 0:
            raise SwitchingError(f"{column} of the switching reference has no spread over "
                                 f"{counted(len(values), 'sample')}")
    repeated = seeds.repeated_chunks(frame, draw)
    if repeated:
        raise SwitchingError(f"chunks {repeated[0]} and {repeated[1]} repeat each other, so a seed was reused")


def file_name(flavour, key, seed, samples):
    return f"switching_{flavour}_{key}_seed{seed}_n{samples}.csv"


def save(frame, path, record):
    """Writes the sample file and then its run record, with the sample count and the file's SHA-256."""
    path = Path(path)
    if path.suffix != ".csv":
        raise SwitchingError(f"a switching reference file ends in .csv, not {path.name!r}")
    missing = [name for name in ("flavour", "w", "l", "samples", "seed") if name not in record]
    if missing:
        raise SwitchingError(f"the run record of {path} lacks {', '.join(missing)}")
    text = frame.to_csv(index=False, float_format="%.10g")
    record = {**record, "file": path.name, "rows": len(frame), "biases": [bias.name for bias in BIASES],
              "sha256": hashlib.sha256(text.encode()).hexdigest()}
    files.write_atomic(path, text)
    files.write_atomic(path.with_suffix(".json"), json.dumps(record, indent=1, sort_keys=True) + "\n")


def load(path, device):
    """(samples, base seed) of a switching reference, refused unless they are exactly what its run record names, for
    this device."""
    path = Path(path)
    if path.suffix != ".csv":
        raise SwitchingError(f"a switching reference file ends in .csv, not {path.name!r}")
    if not path.is_file():
        raise SwitchingError(f"no switching reference at {path}; run swems switch-reference first")
    record_file = path.with_suffix(".json")
    if not record_file.is_file():
        raise SwitchingError(f"{record_file} is missing, so the samples beside it can't be checked; run swems "
                             "switch-reference again")
    try:
        record = json.loads(record_file.read_text())
        samples, seed, digest = int(record["samples"]), int(record["seed"]), str(record["sha256"])
        biases = list(record["biases"])
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise SwitchingError(f"{record_file} is not a readable run record: {error!r}") from None
    raw = path.read_bytes()
    try:
        frame = pd.read_csv(io.BytesIO(raw))
    except (pd.errors.EmptyDataError, pd.errors.ParserError, UnicodeDecodeError) as error:
        raise SwitchingError(f"{path} is not a sample file: {error}") from None
    problem = None
    if hashlib.sha256(raw).hexdigest() != digest:
        problem = "its text differs from the file that its run record names (SHA-256), so it was changed or cut"
    elif biases != [bias.name for bias in BIASES]:
        problem = f"it was run at the biases {', '.join(map(str, biases))}, and this version uses others"
    elif len(frame) != samples or "sample" not in frame or set(frame["sample"]) != set(range(samples)):
        problem = f"it holds {len(frame)} samples, and its run record says {samples} numbered 0 to {samples - 1}"
    if problem:
        raise SwitchingError(f"{path}: {problem}")
    for name, value in (("flavour", device.flavour), ("w", device.w), ("l", device.l)):
        found = record.get(name)
        same = found == value if isinstance(value, str) else isinstance(found, (int, float)) and math.isclose(found, value)
        if not same:
            raise SwitchingError(f"{path} was run with {name} {found}, and this run needs {value}")
    try:
        check(frame)
    except SwitchingError as error:
        raise SwitchingError(f"{path}: {error}") from None
    if set((frame["seed"] - frame["chunk"]).astype(int)) != {seed}:
        raise SwitchingError(f"{path} holds chunk seeds of other base seeds than its run record's {seed}")
    return frame.sort_values("sample").reset_index(drop=True), seed


def nominal_draw(runner, device):
    """The instance's threshold parameter on the nominal section, read where the reference reads it."""
    currents, draws = _run_copies(runner, device, [_plain(device, 1)], False, "nominal", draw=device.draw)
    if not np.isfinite(draws[0]):
        raise SwitchingError(f"the nominal {device.draw} of {device.label} is not finite")
    return float(draws[0])


def draw_steps(runner, device):
    """{parameter: shift in volts of the operating-point vth at DRAW for one sigma of the kit's own draw}, from two
    nominal runs a parameter with the draw fixed at plus and minus one, for a flavour whose draw is that vth."""
    from swems.kit import threshold

    if device.draw != "vth":
        raise SwitchingError(f"{device.label} draws {device.draw}, whose sigma the kit's expression gives")
    found = {}
    for parameter in device.varied:
        readings = []
        for sign in (1, -1):
            models = threshold.stepped(device.models(True), device.flavour, parameter, sign)
            readings.append(_run_copies(runner, device, [_plain(device, 1)], True, f"{parameter} step", draw="vth",
                                        chosen=(DRAW,), models=models)[1][0])
        found[parameter] = float(readings[0] - readings[1]) / 2
    return found


# stand-in runs

def gate_draws(frame, nominal):
    """Paired gate sources in volts: minus the shift of each kit sample's threshold draw from the nominal device."""
    return -(frame[draw_of(frame)].to_numpy(dtype=float) - nominal)


def run_set(runner, device, gates, label, share=None, gains=None, lengths=None, chosen=BIASES):
    """Currents of stand-in copies, a row a copy and a column a chosen bias: gate sources in volts, and either the
    switching share's coefficients or a constant gain a copy, with lengths a copy where given."""
    parts = []
    for index, gate in enumerate(gates):
        length = device.l if lengths is None else round(float(lengths[index]), 7)
        parts.append(Part(f"c{index % benches.MAX_TRANSISTORS}", device.flavour, device.w, length, device.polarity,
                          device.vdd, gate=float(f"{gate:.7g}"), share=share,
                          gain=None if gains is None else float(f"{gains[index]:.7g}")))
    return _run_copies(runner, device, _chunks(parts), False, label, chosen=chosen)[0]


def sd_errors(currents, target):
    """SD error of each bias's currents against the target SDs."""
    return np.std(currents, axis=0, ddof=1) / target - 1


def fit_share(gate_only, gates, target, polarity, vdd):
    """Share coefficients whose SDs of gate_only (1 + share gate) best meet the target SDs at the fit biases, by
    Gauss-Newton least squares on the SD errors. The SD at each bias is exact in its share,
    SD^2 = var(I) + 2 share cov(I, I g) + share^2 var(I g), so the steps need no run."""
    count = len(FIT)
    matrix = bias_features(polarity, vdd)[:count]
    currents, scaled = gate_only[:, :count], gate_only[:, :count] * gates[:, None]
    variance = np.var(currents, axis=0, ddof=1)
    cross = np.array([np.cov(currents[:, index], scaled[:, index])[0, 1] for index in range(count)])
    spread = np.var(scaled, axis=0, ddof=1)
    goal = target[:count]

    def errors(values):
        shares = matrix @ values
        sd = np.sqrt(np.maximum(variance + 2 * cross * shares + spread * shares ** 2, 1e-300))
        return sd / goal - 1, (cross + spread * shares) / (sd * goal)

    values = np.zeros(len(TERMS))
    residual, slope = errors(values)
    for _ in range(FIT_STEPS):
        step = np.linalg.lstsq(slope[:, None] * matrix, -residual, rcond=None)[0]
        # halve a step that does not lower the sum of squares
        for _ in range(40):
            trial = values + step
            found, found_slope = errors(trial)
            if found @ found <= residual @ residual:
                break
            step = step / 2
        values, residual, slope = trial, found, found_slope
        if np.max(np.abs(step)) <= 1e-13 * (1 + np.max(np.abs(values))):
            return dict(zip(TERMS, map(float, values)))
    raise SwitchingError(f"the share's least squares did not settle in {FIT_STEPS} steps")


@dataclasses.dataclass
class Result:
    device: object
    sigma_mv: float
    sigma_source: str
    nominal_mv: float
    coefficients: dict
    errors: dict
    gate_only: dict
    kit_sd_pct: dict
    samples: int
    reference_seed: int
    bench_set: dict = None
    seconds: float = 0.0
    steps_mv: dict = None

    @property
    def misses(self):
        """(bias, error) over the acceptance, worst first."""
        return worst_first({name: error for name, error in self.errors.items() if abs(error) > ACCEPT})

    @property
    def worst_fit(self):
        return worst({bias.name: self.errors[bias.name] for bias in FIT})

    @property
    def worst_judged(self):
        return worst({bias.name: self.errors[bias.name] for bias in JUDGED})


def worst(errors):
    """(bias, error) of the largest magnitude; a tie keeps the first."""
    if not errors:
        raise SwitchingError("no errors to pick the worst of")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def worst_first(errors):
    return sorted(errors.items(), key=lambda pair: -abs(pair[1]))


def fit(runner, device, frame, seed, bench_entry=None):
    """Switching set of one device against its kit reference."""
    started = time.time()
    nominal = nominal_draw(runner, device)
    gates = gate_draws(frame, nominal)
    steps = None
    if device.draw == "delvto":
        sigma, source = device.sigma_vth, "the kit's delvto expression"
    else:
        # the draws are independent, so their shifts of the op vth add in variance
        steps = draw_steps(runner, device)
        sigma = math.sqrt(sum(step ** 2 for step in steps.values()))
        named = ", ".join(list(steps)[:-1]) + " and " * (len(steps) > 1) + list(steps)[-1]
        source = f"the op vth at {DRAW.name} under nominal steps of the kit's {named} draws"
    target = np.std(frame[current_columns()].to_numpy(dtype=float), axis=0, ddof=1)
    means = np.mean(frame[current_columns()].to_numpy(dtype=float), axis=0)

    gate_only = run_set(runner, device, gates, "gate source alone")
    coefficients = rounded(fit_share(gate_only, gates, target, device.polarity, device.vdd))
    checked = run_set(runner, device, gates, "switching set", share=coefficients)
    errors = dict(zip((bias.name for bias in BIASES), map(float, sd_errors(checked, target))))
    plain = dict(zip((bias.name for bias in BIASES), map(float, sd_errors(gate_only, target))))
    bench = None
    if bench_entry is not None:
        bench = dict(zip((bias.name for bias in BIASES),
                         map(float, sd_errors(bench_set_currents(runner, device, bench_entry, gates, sigma), target))))
    return Result(device, sigma * 1e3, source, nominal * 1e3, coefficients, errors, plain,
                  dict(zip((bias.name for bias in BIASES), map(float, 100 * target / means))), len(frame), seed,
                  bench_set=bench, seconds=time.time() - started,
                  steps_mv=None if steps is None else {name: 1e3 * value for name, value in steps.items()})


def bench_set_currents(runner, device, entry, gates, sigma):
    """Currents of the bench set on the same paired draws: its gate sigma over the kit's scales the draw, its drain
    coupling follows the gate source, and sigma_l and sigma_id take fresh draws."""
    count = len(gates)
    fresh = seeds.draws(PREDICT_SEED + 1, count, 2)
    scaled = gates / sigma * entry["sigma_vgs_mv"] * 1e-3
    gains = entry.get("id_per_vgs", 0.0) * scaled + entry["sigma_id"] * fresh[:, 1]
    lengths = device.l + entry["sigma_l_nm"] * 1e-3 * fresh[:, 0]
    if np.min(lengths) < device.lmin_um:
        raise SwitchingError(f"the bench set of {device.label} draws L = {np.min(lengths):.5f} um, below the widened "
                             f"bin's {device.lmin_um:.5f} um")
    return run_set(runner, device, scaled, "bench set", gains=gains, lengths=lengths)


def predict(runner, device, sigma_mv, coefficients, nodes=NODES, chosen=BIASES):
    """{bias: (SD, mean)} of the current at the chosen biases under the switching set, by Gauss-Hermite quadrature
    over its one Gaussian draw: one stand-in run a node, and no sampling error."""
    points, weights = quadrature(nodes)
    currents = run_set(runner, device, sigma_mv * 1e-3 * points, "prediction", share=coefficients, chosen=chosen)
    return {bias.name: moments(currents[:, index], weights) for index, bias in enumerate(chosen)}


def quadrature(nodes):
    """(points, weights) of a standard normal draw, the weights summing to one."""
    if nodes < 2 or nodes > benches.MAX_TRANSISTORS:
        raise SwitchingError(f"the quadrature takes 2 to {benches.MAX_TRANSISTORS} nodes, not {nodes}")
    points, weights = np.polynomial.hermite_e.hermegauss(nodes)
    return points, weights / weights.sum()


def moments(values, weights):
    """(SD, mean) of values at the quadrature's points."""
    mean = float(weights @ values)
    return float(np.sqrt(weights @ (values - mean) ** 2)), mean


def monte_carlo(runner, device, sigma_mv, coefficients, samples, seed=PREDICT_SEED, chosen=BIASES):
    """{bias: (SD, mean)} of the current at the chosen biases from fresh draws of the switching set."""
    gates = sigma_mv * 1e-3 * seeds.draws(seed, samples, 1)[:, 0]
    currents = run_set(runner, device, gates, "stand-in Monte Carlo", share=coefficients, chosen=chosen)
    return {bias.name: (float(np.std(currents[:, index], ddof=1)), float(np.mean(currents[:, index])))
            for index, bias in enumerate(chosen)}


# card

def entry_of(result, run, ngspice):
    """Card table of one accepted switching set."""
    if result.misses:
        name, error = result.misses[0]
        raise SwitchingError(f"{result.device.label} missed at {name} ({error:+.2%}), so it gets no switching set")
    device = result.device
    names = [bias.name for bias in BIASES]
    entry = {"w": float(device.w), "l": float(device.l), "vdd": float(device.vdd), "temp": float(device.temp),
             "sigma_vgs_mv": result.sigma_mv, "sigma_from": result.sigma_source, "draw": device.draw,
             "nominal_draw_mv": result.nominal_mv}
    if device.draw != "delvto":
        entry["draw_bias"] = DRAW.name
    entry |= {"form": FORM, "fit_biases": ",".join(bias.name for bias in FIT),
              "judged_biases": ",".join(bias.name for bias in JUDGED), "accept_pct": round(100 * ACCEPT, 2),
              "samples": result.samples, "reference_seed": result.reference_seed, "run": run, "ngspice": ngspice,
              "share": dict(result.coefficients),
              "errors_pct": {name: round(100 * result.errors[name], 2) for name in names},
              "gate_only_pct": {name: round(100 * result.gate_only[name], 2) for name in names},
              "kit_sd_pct": {name: round(result.kit_sd_pct[name], 3) for name in names}}
    if result.bench_set is not None:
        entry["bench_set_pct"] = {name: round(100 * result.bench_set[name], 2) for name in names}
    if result.steps_mv is not None:
        entry["draw_steps_mv"] = dict(result.steps_mv)
    return entry


def miss_text(result):
    shown = ", ".join(f"{name} {100 * error:+.2f}%" for name, error in result.misses[:3])
    return (f"switching set missed the {ACCEPT:.1%} acceptance at {len(result.misses)} of {len(BIASES)} biases against "
            f"the own reference: {shown}")


# law

def law_entry(card_table, w, l, held_out, min_widths, length_bin, sigma_kit):
    """Entry-like switching set at W/L from the card's fitted sets of the same length bin: the kit's sigma at W/L
    and each share coefficient interpolated in width, refused outside the fitted widths. held_out (W, L) stays out of
    the interpolation, length_bin(L) gives a bin and sigma_kit(W, L) the kit's sigma in mV."""
    flavour = card_table["flavour"]
    label = f"{flavour} W/L = {w:g}/{l:g}"
    if held_out is None:
        raise SwitchingError(f"{label}: {flavour} has no switching law, because no held-out width measures its error; "
                             "only its fitted geometries are served")
    edges = length_bin(l)
    entries = [entry for entry in card_table.get("switching", {}).values()
               if length_bin(entry["l"]) == edges and math.isclose(entry["l"], l)
               and not (math.isclose(entry["w"], held_out[0]) and math.isclose(entry["l"], held_out[1]))]
    widths = sorted({round(entry["w"], 9) for entry in entries})
    if len(widths) < min_widths:
        raise SwitchingError(f"{label} has no switching law: the card has {counted(len(widths), 'fitted width')} at "
                             f"L = {l:g} "
                             f"besides the held-out one ({', '.join(f'{width:g}' for width in widths) or 'none'}), and "
                             f"a law needs {min_widths}")
    if not widths[0] * (1 - 1e-9) <= w <= widths[-1] * (1 + 1e-9):
        raise SwitchingError(f"{label} is outside the switching law's fitted range, W {widths[0]:g} to {widths[-1]:g} "
                             f"um at L = {l:g}")
    by_width = {round(entry["w"], 9): entry for entry in entries}
    draws = {entry["draw"] for entry in entries}
    if draws != {"delvto"}:
        raise SwitchingError(f"{label}: the switching law takes the kit's delvto sigma, and the fitted sets draw "
                             f"{', '.join(sorted(draws))}")
    high = next(index for index, width in enumerate(widths) if width >= w * (1 - 1e-9))
    low = max(high - 1, 0)
    share = (w - widths[low]) / (widths[high] - widths[low]) if high != low else 0.0
    left, right = by_width[widths[low]]["share"], by_width[widths[high]]["share"]
    coefficients = {term: left[term] + share * (right[term] - left[term]) for term in TERMS}
    return {"w": float(w), "l": float(l), "sigma_vgs_mv": float(sigma_kit(w, l)), "share": coefficients, "law": True,
            "widths": widths}
