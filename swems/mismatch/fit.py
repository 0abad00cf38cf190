"""Two-stage fit of the stand-in sources to the kit's reference spread."""

import dataclasses
import time

import numpy as np

from swems import SwemsError
from swems import benches
from swems.benches import FIGURES, FIT_BENCHES
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import reference as reference_module
from swems.mismatch import standin
from swems.mismatch.standin import Sources

CAP = 60
STAGE_ONE_TARGET = 0.10
STAGE_TWO_TARGET = 0.05
ACCEPT = 0.035
# cell geometries carry the 200-sample band of the cell gate as well
ACCEPT_CELL = 0.03
# sigma_id enters only where two sources leave a figure above this
DRAIN_ENTRY = 0.05
FIRST_SIGMA_L_NM = 0.5
SIGMA_ID_START = 0.01
# the bisection stops when its bracket is this share of sigma_l, or under the 1e-4 nm steps of the deck
BISECTION_SHARE = 0.05
BISECTION_NM = 1e-3
DIFF_STEP = 0.01
# the SD errors are known to about 0.1%, so tighter tolerances only spend evaluations
TOLERANCE = 1e-3
DRAW_SEED = 2000
# bound of the drain share that follows the gate source, per volt of it
COUPLING_MAX = 5.0
# least squares steps each variance by a share of itself, so a variance that starts at zero never moves
START_FLOOR = 0.01
# sigma_l of 0.054 nm, small because pfet_01v8_hvt's Av moves by half at 0.1 nm
SIGMA_L_FLOOR = 1e-4
# Stage two stops at the first point whose every fitted figure is this close, a third of the cell acceptance,
# because the gate sigma and the drain coupling trade off along a valley that least squares otherwise walks.
STOP_ERROR = 0.01


class CloseEnough(Exception):
    pass


class FitError(SwemsError):
    pass


class CapReached(Exception):
    pass


# 5.6 sigma keeps every draw of a 20,000-sample prediction of several benches inside the bin (P under 1% at
# 540,000 draws), where 4.5 sigma would lose one draw in three at 120,000
BOUND_SIGMAS = 5.6


def length_bound_nm(margin_um=LMIN_MARGIN_UM):
    """Largest sigma_l whose BOUND_SIGMAS sigma stays inside the widened shortest bin."""
    return margin_um * 1e3 / BOUND_SIGMAS


def gate_draws(delvto, nominal, sigma_vth):
    """Gate source draws in units of sigma_vth, from the delvto of each sample (and device), its nominal and sigma_vth
    in volts."""
    # delvto carries the kit's nominal offset as well as the draw, so the offset comes off before the sign flips
    return -(np.asarray(delvto, dtype=float) - nominal) / sigma_vth


def reference_spreads(frame, names):
    found = {}
    for name in names:
        part = frame[frame["bench"] == name]
        if len(part) < 2:
            raise FitError(f"the reference has no samples of {name}")
        for figure in benches.bench(name).figures:
            values = part[figure].to_numpy(dtype=float)
            found[(name, figure)] = (float(np.std(values, ddof=1)), float(np.mean(values)))
    return found


def errors_of(predicted, reference):
    return {key: predicted[key][0] / reference[key][0] - 1.0 for key in reference}


def name_of(key):
    return f"{key[0]}_{key[1]}"


def accepted(errors, limit=ACCEPT):
    """The figures whose SD error is over the limit, worst first."""
    return sorted(((key, error) for key, error in errors.items() if abs(error) > limit), key=lambda pair: -abs(pair[1]))


@dataclasses.dataclass
class Stage:
    sources: Sources
    errors: dict
    evaluations: int
    note: str = ""


@dataclasses.dataclass
class Result:
    device: object
    vgs: float
    samples: int
    paired: bool
    draw_seed: int
    stage_one: Stage
    stage_two: Stage
    checked: dict
    means: dict
    evaluations: int
    used_sigma_id: bool
    seconds: float
    misses: list
    drain_reason: str = ""
    reference_seed: int = None
    ngspice: str = ""
    nominal_delvto_mv: float = None
    accept: float = ACCEPT
    fitted: tuple = ()
    # where the kit draws inside the model card, the paired draws are op vth shifts of this SD
    draw_sigma_mv: float = None
    # parameters that the kit's mismatch draws, read from its subcircuit
    kit_varies: tuple = ()

    @property
    def left_out(self):
        """{bench: worst (figure, error)} of the benches whose figures miss; the card leaves them out."""
        found = {}
        for (name, figure), error, _ in self.misses:
            if name not in found or abs(error) > abs(found[name][1]):
                found[name] = (figure, error)
        return found

    @property
    def failed(self):
        """A fit that keeps no fit bench, or misses on one that it kept, gets no card entry."""
        return not self.fitted or any(kind == "fitted" for _, _, kind in self.misses)


class Fitter:
    def __init__(self, runner, device, bias, reference, fit_benches=FIT_BENCHES, draw_seed=DRAW_SEED, paired=True, cap=CAP,
                 nominal_delvto=None, accept=ACCEPT, nominal_draws=None, draw_sigma=None):
        """nominal_delvto is the nominal delvto in volts where the kit draws delvto; nominal_draws, where it draws
        inside the model card, is {bench: the nominal op vth of each device}, and draw_sigma the SD of the op vth
        shift that normalises its draws."""
        self.runner, self.device, self.bias, self.cap, self.accept = runner, device, bias, cap, accept
        if paired and nominal_draws is None and (nominal_delvto is None or not np.isfinite(nominal_delvto)):
            raise FitError(f"paired draws need the nominal delvto of {device.label}, not {nominal_delvto}")
        if paired and nominal_draws is not None and not (draw_sigma and np.isfinite(draw_sigma) and draw_sigma > 0):
            raise FitError(f"paired op vth draws need the SD of their shift, not {draw_sigma}")
        self.nominal_delvto = None if nominal_delvto is None else float(nominal_delvto)
        self.nominal_draws = nominal_draws
        self.draw_sigma = draw_sigma
        self.reference = reference
        self.fit_benches = tuple(fit_benches)
        # the OTA needs its mirror's card entry, so the fit leaves it to the own check and signoff
        self.names = tuple(name for name in dict.fromkeys(reference["bench"]) if not benches.bench(name).mirror)
        missing = [name for name in self.fit_benches if name not in self.names]
        if missing:
            raise FitError(f"the reference has no samples of the fit benches {', '.join(missing)}")
        self.target = reference_spreads(reference, self.names)
        self.paired, self.draw_seed = paired, draw_seed
        self.draws = {name: self._draws(name, index) for index, name in enumerate(self.names)}
        self.evaluations = 0
        self.best = {}
        self.length_start = None
        self.shares = {}
        self.seen = {}
        self.history = []

    def _draws(self, name, index):
        part = self.reference[self.reference["bench"] == name].sort_values("sample")
        drawn = standin.fresh_draws(self.draw_seed + index, len(part), benches.bench(name).units)
        if self.paired:
            columns = reference_module.draw_columns(self.reference, name)
            readings = part[columns].to_numpy(dtype=float)
            if self.nominal_draws is None:
                drawn["sigma_vgs"] = gate_draws(readings, self.nominal_delvto, self.device.sigma_vth)
            else:
                if name not in self.nominal_draws or len(self.nominal_draws[name]) != len(columns):
                    raise FitError(f"the nominal op vth of {name} is missing or has the wrong device count")
                drawn["sigma_vgs"] = gate_draws(readings, self.nominal_draws[name], self.draw_sigma)
        return drawn

    def spreads(self, sources, names, label):
        frame = standin.run(self.runner, self.device, self.bias, names, sources, {name: self.draws[name] for name in names},
                            label=label)
        return standin.spreads(frame)

    def evaluate(self, sources, names=None):
        names = tuple(names or self.fit_benches)
        key = (dataclasses.astuple(sources), names)
        if key in self.seen:
            return self.seen[key]
        if self.evaluations >= self.cap:
            raise CapReached()
        self.evaluations += 1
        found = self.spreads(sources, names, f"fit evaluation {self.evaluations}/{self.cap}")
        errors = errors_of(found, {key: self.target[key] for key in found})
        size = max(abs(error) for error in errors.values())
        if names not in self.best or size < self.best[names][0]:
            self.best[names] = (size, sources, errors)
        self.seen[key] = errors
        self.history.append((sources, size, names))
        return errors

    def stage_one(self):
        bound = length_bound_nm()
        sigma, low, high, note = FIRST_SIGMA_L_NM, None, None, ""
        while True:
            errors = self.evaluate(Sources(sigma_l=sigma))
            gain = [errors[(name, "av")] for name in self.fit_benches]
            if max(map(abs, gain)) < STAGE_ONE_TARGET:
                break
            if np.mean(gain) < 0:
                low = sigma
                if high is None:
                    if sigma >= bound:
                        note = f"stopped at the sigma_l bound of {bound:.3g} nm, Av SD error {max(gain, key=abs):+.1%}"
                        break
                    sigma = min(2 * sigma, bound)
                    continue
            else:
                high = sigma
            if low is not None and high - low < max(BISECTION_NM, BISECTION_SHARE * high):
                note = f"bisection closed at {sigma:.4g} nm with the Av SD error at {max(gain, key=abs):+.1%}"
                break
            sigma = (low + high) / 2 if low is not None else high / 2
        return Stage(Sources(sigma_l=sigma), errors, self.evaluations, note)

    def scales(self):
        """Sigma of each source at which its fitted variable is 1."""
        return {"sigma_l": length_bound_nm(), "sigma_vgs": self.device.sigma_vth * 1e3, "sigma_id": SIGMA_ID_START}

    def variance_shares(self, source, coupling=0.0, names=None):
        """{(bench, figure): variance of the figure with this one source at its scale}, from one evaluation; the gate
        source carries its drain coupling."""
        names = tuple(names or self.fit_benches)
        key = (source, coupling if source == "sigma_vgs" else 0.0, names)
        if key not in self.shares:
            sources = Sources(**{source: self.scales()[source]}, coupling=key[1])
            errors = self.evaluate(sources, names)
            self.shares[key] = {figure: ((1 + error) * self.target[figure][0]) ** 2 for figure, error in errors.items()}
        return self.shares[key]

    def linear_start(self, names, sources, coupling=0.0):
        """Variances, in units of each scale, that best meet the reference SDs where the variances of the sources
        add, with the gate source at a fixed drain coupling; it costs one evaluation a source and no run of its own."""
        covered = None if coupling == 0.0 else names
        shares = {source: self.variance_shares(source, coupling, covered) for source in sources}
        keys = [(name, figure) for name in names for figure in FIGURES]
        import lmfit  # about 2 s of import, so only a fit pays it

        parameters = lmfit.Parameters()
        for source in sources:
            parameters.add(source, value=1.0, min=0, max=1 if source == "sigma_l" else np.inf)

        def residual(values):
            return np.array([self.linear_error(shares, {source: values[source].value for source in sources}, key)
                             for key in keys])

        found = lmfit.minimize(residual, parameters, method="least_squares")
        return {source: float(found.params[source].value) for source in sources}

    def linear_error(self, shares, variances, key):
        """SD error of one figure where the sources' variance shares add, each scaled by its variance."""
        total = sum(shares[source][key] * variance for source, variance in variances.items())
        return np.sqrt(max(total, 1e-300)) / self.target[key][0] - 1

    def optional(self, names):
        """Fit benches that may leave the fit; the cs benches carry the card and never do."""
        return [name for name in names if benches.bench(name).kind != "cs"]

    def linear_misses(self, sources):
        """Fit benches other than cs that the linear variance model can't bring within the acceptance, dropped worst
        first until the rest fit; they cost no run beyond the variance shares."""
        fitting, found = list(self.fit_benches), []
        while self.optional(fitting):
            start = self.linear_start(fitting, sources)
            shares = {source: self.variance_shares(source) for source in sources}
            errors = {(name, figure): self.linear_error(shares, start, (name, figure))
                      for name in self.optional(fitting) for figure in FIGURES}
            over = accepted(errors, self.accept)
            if not over:
                break
            (name, figure), error = over[0]
            found.append((name, figure, error))
            fitting.remove(name)
        return found

    def coupling_start(self, names):
        """Drain coupling at which gm's SD meets the reference, from the gate source at its scale with coupling 0 and 1
        and gm's SD taken as linear in between; one evaluation."""
        scale = self.scales()["sigma_vgs"]
        plain = self.variance_shares("sigma_vgs")
        coupled = self.evaluate(Sources(sigma_vgs=scale, coupling=1.0), names)
        found = []
        for name in names:
            key = (name, "gm")
            target = self.target[key][0]
            low, high = np.sqrt(plain[key]), (1 + coupled[key]) * target
            if high != low:
                found.append((target - low) / (high - low))
        return float(np.clip(np.median(found), -COUPLING_MAX, COUPLING_MAX)) if found else 0.0

    def stage_two(self, start, with_drain, names=None):
        # Each variable is a source's variance in units of its scale, because an SD error is close to linear in the
        # variances and keeps its slope at zero, where a sigma has none. Least squares starts where the variances
        # add up to the reference, so it takes a few steps.
        scales = self.scales()
        names = tuple(names or self.fit_benches)
        keys = [(name, figure) for name in names for figure in FIGURES]
        # The linear model holds the drain coupling fixed at a first guess from gm, since without it the model would
        # stand in for the coupling with a large sigma_l.
        sources = ("sigma_l", "sigma_vgs", "sigma_id") if with_drain else ("sigma_l", "sigma_vgs")
        try:
            coupling = start.coupling if start.coupling else self.coupling_start(names)
            first = self.linear_start(names, sources, coupling)
            # sigma_l starts no higher than stage one left it, as in the paper's second stage
            length_floor = SIGMA_L_FLOOR
            if self.length_start:
                length_floor = min(length_floor, (self.length_start / scales["sigma_l"]) ** 2)
            first = {name: max(value, length_floor if name == "sigma_l" else START_FLOOR) for name, value in first.items()}
        except CapReached:
            _, sources, errors = self.best[self.fit_benches]
            return Stage(sources, errors, self.evaluations, f"cap of {self.cap} evaluations reached, best point kept")
        import lmfit  # about 2 s of import, so only a fit pays it

        parameters = lmfit.Parameters()
        parameters.add("sigma_l", value=first["sigma_l"], min=0, max=1)
        parameters.add("sigma_vgs", value=first["sigma_vgs"], min=0)
        if with_drain:
            parameters.add("sigma_id", value=first["sigma_id"], min=0, max=(0.5 / scales["sigma_id"]) ** 2)
        parameters.add("coupling", value=coupling, min=-COUPLING_MAX, max=COUPLING_MAX)

        def sources_of(values):
            sigmas = {name: scales[name] * float(np.sqrt(max(values[name].value, 0.0))) for name in values
                      if name != "coupling"}
            return Sources(**sigmas, coupling=float(values["coupling"].value))

        def residual(values):
            errors = self.evaluate(sources_of(values), names)
            found = np.array([errors[key] for key in keys])
            if np.max(np.abs(found)) < STOP_ERROR:
                raise CloseEnough()
            return found

        try:
            try:
                lmfit.minimize(residual, parameters, method="least_squares", diff_step=DIFF_STEP, xtol=TOLERANCE,
                               ftol=TOLERANCE, max_nfev=max(1, self.cap - self.evaluations))
            except CloseEnough:
                pass
            # the best point seen, by its worst figure, stands for the stage
            _, sources, errors = self.best[names]
            note = ""
        except CapReached:
            if names not in self.best:
                raise
            _, sources, errors = self.best[names]
            note = f"cap of {self.cap} evaluations reached, best point kept"
        return Stage(sources, errors, self.evaluations, note)

    def predicted_names(self):
        return [name for name in self.names if name not in self.fit_benches]

    def run(self):
        started = time.time()
        try:
            one = self.stage_one()
            self.length_start = one.sources.sigma_l
        except CapReached:
            _, sources, errors = self.best[self.fit_benches]
            worst = max(errors.items(), key=lambda pair: abs(pair[1]))
            raise FitError(f"{self.device.label}: stage one used all {self.cap} evaluations; its best sigma_l of "
                           f"{sources.sigma_l:.4g} nm left {name_of(worst[0])} at {worst[1]:+.2%}") from None
        # A fit bench other than cs that even three independent sources can't bring within the acceptance, by the
        # linear variance model, leaves the fit first, so that it can neither pull the others off nor bring in a
        # sigma_id that serves nobody.
        fitting, dropped = list(self.fit_benches), {}
        try:
            for name, figure, error in self.linear_misses(("sigma_l", "sigma_vgs", "sigma_id")):
                dropped[name] = (figure, error)
                fitting.remove(name)
        except CapReached:
            pass
        two = self.stage_two(one.sources, with_drain=False, names=fitting)

        # sigma_id enters where two sources leave a kept fit figure above DRAIN_ENTRY; it only adds spread, so it
        # can't help a predicted figure without pulling a fitted one off
        drain_reason = ""
        over = accepted(two.errors, DRAIN_ENTRY)
        if over and self.evaluations < self.cap:
            key, error = over[0]
            drain_reason = f"{name_of(key)} was {error:+.2%} with two sources, a fitted figure over {DRAIN_ENTRY:.0%}"
            two = self.stage_two(two.sources, with_drain=True, names=fitting)

        # what still misses leaves the fit, worst first, except the cs benches
        while self.optional(fitting) and self.evaluations < self.cap:
            over = [(key, error) for key, error in accepted(two.errors, self.accept) if key[0] in self.optional(fitting)]
            if not over:
                break
            (name, figure), error = over[0]
            dropped[name] = (figure, error)
            fitting.remove(name)
            two = self.stage_two(two.sources, with_drain=bool(drain_reason), names=fitting)
        checked, means = {}, {}
        for stage, sources in (("one", one.sources), ("two", two.sources)):
            found = self.spreads(sources, self.names, f"check stage {stage}")
            checked[stage] = errors_of(found, self.target)
            if stage == "two":
                means = {key: found[key][1] / self.target[key][1] - 1 for key in self.target}
        misses = []
        for key, error in accepted(checked["two"], ACCEPT):
            if key[0] not in fitting:
                misses.append((key, error, "left out" if key[0] in dropped else "predicted"))
        misses += [(key, error, "fitted") for key, error in accepted(checked["two"], self.accept) if key[0] in fitting]
        result = Result(self.device, self.bias.vgs, len(self.draws[self.fit_benches[0]]["sigma_l"]), self.paired,
                        self.draw_seed, one, two, checked, means, self.evaluations, bool(drain_reason),
                        time.time() - started, misses, drain_reason=drain_reason,
                        nominal_delvto_mv=None if self.nominal_delvto is None else self.nominal_delvto * 1e3,
                        accept=self.accept, fitted=tuple(fitting),
                        draw_sigma_mv=None if self.nominal_draws is None else self.draw_sigma * 1e3)
        return result
