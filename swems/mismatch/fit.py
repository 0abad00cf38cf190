"""Two-stage fit of the stand-in sources to the kit's reference spread."""

import dataclasses
import time

import lmfit
import numpy as np

from swems import SwemsError
from swems.benches import FIGURES, FIT_LOADS
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import standin
from swems.mismatch.standin import Sources

CAP = 60
STAGE_ONE_TARGET = 0.10
STAGE_TWO_TARGET = 0.05
ACCEPT = 0.035
FIRST_SIGMA_L_NM = 0.5
SIGMA_ID_START = 0.01
# sigma_l is written to the deck in steps of 1e-4 nm, so a narrower bracket only repeats runs
BISECTION_NM = 1e-3
DIFF_STEP = 0.01
# the SD errors are known to about 0.1%, so tighter tolerances only spend evaluations
TOLERANCE = 1e-3
DRAW_SEED = 2000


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
    """Gate source draws in units of sigma_vth, from the delvto of each sample, its nominal and sigma_vth in volts."""
    # delvto carries the kit's nominal offset as well as the draw, so the offset comes off before the sign flips
    return -(np.asarray(delvto, dtype=float) - nominal) / sigma_vth


def reference_spreads(frame, loads):
    found = {}
    for load in loads:
        part = frame[frame["load"] == load]
        if len(part) < 2:
            raise FitError(f"the reference has no samples at R_D {load}")
        for figure in FIGURES:
            values = part[figure].to_numpy(dtype=float)
            found[(load, figure)] = (float(np.std(values, ddof=1)), float(np.mean(values)))
    return found


def errors_of(predicted, reference):
    return {key: predicted[key][0] / reference[key][0] - 1.0 for key in reference}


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


class Fitter:
    def __init__(self, runner, device, vgs, reference, fit_loads=FIT_LOADS, draw_seed=DRAW_SEED, paired=True, cap=CAP,
                 nominal_delvto=None):
        self.runner, self.device, self.vgs, self.cap = runner, device, vgs, cap
        if paired and (nominal_delvto is None or not np.isfinite(nominal_delvto)):
            raise FitError(f"paired draws need the nominal delvto of {device.label}, not {nominal_delvto}")
        self.nominal_delvto = None if nominal_delvto is None else float(nominal_delvto)
        self.reference = reference
        self.fit_loads = tuple(fit_loads)
        self.loads = tuple(dict.fromkeys(reference["load"]))
        missing = [load for load in self.fit_loads if load not in self.loads]
        if missing:
            raise FitError(f"the reference has no samples at the fit loads {', '.join(missing)}")
        self.target = reference_spreads(reference, self.loads)
        self.paired, self.draw_seed = paired, draw_seed
        self.draws = {load: self._draws(load, index) for index, load in enumerate(self.loads)}
        self.evaluations = 0
        self.best = None
        self.seen = {}
        self.history = []

    def _draws(self, load, index):
        part = self.reference[self.reference["load"] == load].sort_values("sample")
        drawn = standin.fresh_draws(self.draw_seed + index, len(part))
        if self.paired:
            if "delvto" not in part or not np.all(np.isfinite(part["delvto"])):
                raise FitError("paired draws need the reference's delvto of every sample")
            delvto = part["delvto"].to_numpy(dtype=float)
            drawn["sigma_vgs"] = gate_draws(delvto, self.nominal_delvto, self.device.sigma_vth)
        return drawn

    def spreads(self, sources, loads, label):
        frame = standin.run(self.runner, self.device, self.vgs, loads, sources, {load: self.draws[load] for load in loads},
                            label=label)
        return standin.spreads(frame)

    def evaluate(self, sources):
        key = dataclasses.astuple(sources)
        if key in self.seen:
            return self.seen[key]
        if self.evaluations >= self.cap:
            raise CapReached()
        self.evaluations += 1
        found = self.spreads(sources, self.fit_loads, f"fit evaluation {self.evaluations}/{self.cap}")
        errors = errors_of(found, {key: self.target[key] for key in found})
        size = max(abs(error) for error in errors.values())
        if self.best is None or size < self.best[0]:
            self.best = (size, sources, errors)
        self.seen[key] = errors
        self.history.append((sources, size))
        return errors

    def stage_one(self):
        bound = length_bound_nm()
        sigma, low, high, note = FIRST_SIGMA_L_NM, None, None, ""
        while True:
            errors = self.evaluate(Sources(sigma_l=sigma))
            gain = [errors[(load, "av")] for load in self.fit_loads]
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
            if low is not None and high - low < BISECTION_NM:
                note = f"bisection closed at {sigma:.4g} nm with the Av SD error at {max(gain, key=abs):+.1%}"
                break
            sigma = (low + high) / 2 if low is not None else high / 2
        return Stage(Sources(sigma_l=sigma), errors, self.evaluations, note)

    def stage_two(self, start, with_drain):
        parameters = lmfit.Parameters()
        parameters.add("sigma_l", value=start.sigma_l, min=0, max=length_bound_nm())
        parameters.add("sigma_vgs", value=start.sigma_vgs or self.device.sigma_vth * 1e3, min=0)
        if with_drain:
            parameters.add("sigma_id", value=start.sigma_id or SIGMA_ID_START, min=0, max=0.5)
        keys = [(load, figure) for load in self.fit_loads for figure in FIGURES]

        def residual(values):
            sources = Sources(**{name: values[name].value for name in values})
            errors = self.evaluate(sources)
            return np.array([errors[key] for key in keys])

        try:
            found = lmfit.minimize(residual, parameters, method="least_squares", diff_step=DIFF_STEP, xtol=TOLERANCE,
                                   ftol=TOLERANCE, max_nfev=max(1, self.cap - self.evaluations))
            sources = Sources(**{name: found.params[name].value for name in found.params})
            errors, note = self.evaluate(sources), ""
        except CapReached:
            _, sources, errors = self.best
            note = f"cap of {self.cap} evaluations reached, best point kept"
        return Stage(sources, errors, self.evaluations, note)

    def predicted(self, sources, label):
        loads = [load for load in self.loads if load not in self.fit_loads]
        if not loads:
            return {}
        return errors_of(self.spreads(sources, loads, label), {key: self.target[key] for key in self.target if key[0] in loads})

    def run(self):
        started = time.time()
        try:
            one = self.stage_one()
        except CapReached:
            _, sources, errors = self.best
            worst = max(errors.items(), key=lambda pair: abs(pair[1]))
            raise FitError(f"{self.device.label}: stage one used all {self.cap} evaluations; its best sigma_l of "
                           f"{sources.sigma_l:.4g} nm left cs_{worst[0][0]}_{worst[0][1]} at {worst[1]:+.2%}") from None
        two = self.stage_two(one.sources, with_drain=False)
        fitted_over = accepted(two.errors)
        predicted_over = accepted(self.predicted(two.sources, "check two sources"))
        drain_reason = ""
        if (fitted_over or predicted_over) and self.evaluations < self.cap:
            kind = "fitted" if fitted_over else "predicted"
            (load, figure), error = (fitted_over or predicted_over)[0]
            drain_reason = f"cs_{load}_{figure} was {error:+.2%} with two sources, a {kind} figure over the {ACCEPT:.1%} acceptance"
            two = self.stage_two(two.sources, with_drain=True)
        misses = [(key, error, "fitted") for key, error in accepted(two.errors)]
        checked, means = {}, {}
        for stage, sources in (("one", one.sources), ("two", two.sources)):
            found = self.spreads(sources, self.loads, f"check stage {stage}")
            checked[stage] = errors_of(found, self.target)
            if stage == "two":
                means = {key: found[key][1] / self.target[key][1] - 1 for key in self.target}
        misses += [(key, error, "predicted") for key, error in accepted(checked["two"])
                   if key[0] not in self.fit_loads]
        return Result(self.device, self.vgs, len(self.draws[self.fit_loads[0]]["sigma_l"]), self.paired, self.draw_seed,
                      one, two, checked, means, self.evaluations, bool(drain_reason), time.time() - started, misses,
                      drain_reason=drain_reason,
                      nominal_delvto_mv=None if self.nominal_delvto is None else self.nominal_delvto * 1e3)
