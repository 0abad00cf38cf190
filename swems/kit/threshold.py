"""The kit's threshold mismatch of one device, read from its own delvto expression."""

import math
import re

from swems import benches
from swems.kit.library import KitError, logical_lines, _expand, _is_parameter_file, _number, bins, subcircuit_text

DRAW = "__draw"
NOMINAL_MEASURE = "nominal_delvto"
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max, "pow": pow}


def _joined(text):
    lines = [re.split(r";|\$\s", line)[0] for line in text.splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\s*\+", " ", "\n".join(lines))


def _assignments(text):
    """name = value pairs of .param statements, with comments dropped."""
    found = {}
    for line in _joined(text).splitlines():
        if not line.lower().lstrip().startswith(".param"):
            continue
        body = line.strip()[len(".param"):]
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", body):
            found[name.lower()] = value.strip("{}'")
    return found


def _python(expression):
    text = re.sub(r"(?i)\bagauss\s*\(\s*0\s*,\s*1(\.0*)?\s*,\s*1\s*\)", DRAW, expression)
    if re.search(r"(?i)\b(a?gauss|aunif|unif)\s*\(", text):
        raise KitError(f"the threshold expression draws in a form this reader does not know: {expression}")
    return text.replace("^", "**").lower()


def evaluate(expression, scope, draw):
    values = {}

    def value(name, depth=0):
        if name in values:
            return values[name]
        if name not in scope or depth > 50:
            raise KitError(f"parameter {name} of the threshold expression is not defined by the kit")
        values[name] = compute(scope[name], depth + 1)
        return values[name]

    def compute(text, depth):
        code = _python(text)
        names = set(re.findall(r"[a-z_]\w*", code)) - set(FUNCTIONS) - {DRAW, "e"}
        local = {name: value(name, depth) for name in names}
        try:
            return float(eval(code, {"__builtins__": {}}, {**FUNCTIONS, **local, DRAW: draw}))
        except (SyntaxError, ZeroDivisionError, TypeError, NameError) as error:
            raise KitError(f"can't evaluate {text!r}: {error}") from None

    return compute(expression, 0)


# an expression of the kit's mismatch: a Gaussian draw that the mismatch switch turns on
_DRAWN = re.compile(r"(?is)\b(\w+)\s*=\s*(\{[^}]*\}|'[^']*')")


def _drawn(expression):
    return bool(re.search(r"(?i)\bagauss\s*\(", expression) and re.search(r"(?i)\bmc_mm_switch\b", expression))


def varied(path, section, flavour):
    """Names of the parameters whose expressions in the flavour's subcircuit draw the kit's mismatch, in order."""
    files = [file for include in section.includes for file in _expand(include)]
    subcircuit = _joined(subcircuit_text(files, flavour))
    assigned = [(name.lower(), expression) for name, expression in _DRAWN.findall(subcircuit)]
    found = list(dict.fromkeys(name for name, expression in assigned if _drawn(expression)))
    # a parameter whose expression names a drawn one is drawn too, such as delvto of swx_vth
    while True:
        more = [name for name, expression in assigned if name not in found
                and any(re.search(rf"(?i)\b{re.escape(known)}\b", expression) for known in found)]
        if not more:
            break
        found += list(dict.fromkeys(more))
    if not found:
        raise KitError(f"sky130_fd_pr__{flavour} has no expression that draws the kit's mismatch (AGAUSS times "
                       f"MC_MM_SWITCH)")
    return found


def _bin_card(subcircuit, w, l):
    """Text of the model card whose bin holds W/L in um."""
    held = [edges.model for edges in bins(subcircuit) if edges.holds(w, l)]
    for card in logical_lines(subcircuit):
        words = card.split()
        if held and words[0].lower() == ".model" and len(words) > 1 and words[1] == held[0]:
            return card
    raise KitError(f"no model card of the subcircuit holds W/L = {w:g}/{l:g}")


def sigma_vth(path, section, flavour, w, l, mult=1):
    """Threshold sigma in volts: the change of delvto for a one-sigma draw, with mismatch on, or of vth0 in the model
    card of the bin that holds W/L where the kit draws the threshold there."""
    files = [file for include in section.includes for file in _expand(include)]
    scope = {}
    for file in files:
        text = file.read_text(errors="replace")
        if _is_parameter_file(text):
            scope |= _assignments(text)
    scope |= {name.lower(): str(value) for name, value in section.params.items()}
    subcircuit = _joined(subcircuit_text(files, flavour))
    scope |= _assignments(subcircuit)
    scope |= {"l": repr(float(l)), "w": repr(float(w)), "mult": repr(float(mult)), "nf": "1.0"}
    found = re.search(r"(?i)\bdelvto\s*=\s*(\{[^}]*\}|'[^']*')", subcircuit)
    if not found:
        found = re.search(r"(?i)\bvth0\s*=\s*(\{[^}]*\}|'[^']*')", _bin_card(subcircuit, w, l))
        if not found or not _drawn(found[1]):
            raise KitError(f"sky130_fd_pr__{flavour} draws its threshold neither in delvto nor in vth0 of its model card")
    expression = found[1].strip("{}'")
    if not re.search(r"(?i)agauss", expression) and not any(re.search(r"(?i)agauss", scope.get(name, ""))
                                                           for name in re.findall(r"\w+", expression.lower())):
        raise KitError(f"the threshold expression of {flavour} draws nothing: {expression}")
    return abs(evaluate(expression, scope, 1.0) - evaluate(expression, scope, 0.0))


def polarity(models, flavour):
    """Polarity, n or p, of the model cards of the flavour's subcircuit in a run-time model file."""
    name = f"sky130_fd_pr__{flavour}"
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\b", models)
    if not found:
        raise KitError(f"the model file holds no subcircuit {name}")
    kinds = {kind.lower() for kind in re.findall(r"(?im)^\.model\s+\S+\s+([np])mos\b", found[0])}
    if len(kinds) != 1:
        raise KitError(f"the model cards of {name} are not all of one polarity: {', '.join(sorted(kinds)) or 'none'}")
    return kinds.pop()


def nominal_delvto(runner, models, flavour, w, l, vdd=1.8, temp=25):
    """delvto in volts of one instance at W/L, read by ngspice after an op under a model file with mismatch off."""
    # a model file with mismatch on would return one random draw as the nominal, so it is refused
    switches = re.findall(r"(?im)^\.param\s.*?\bmc_mm_switch\s*=\s*([^\s{}']+)", models)
    if not switches or any(_number(value) != 0 for value in switches):
        raise KitError(f"the model file for the nominal delvto of {flavour} must set MC_MM_SWITCH to 0, "
                       f"it sets {', '.join(switches) or 'nothing'}")

    deck = benches._environment.get_template("delvto.sp.j2").render(
        title=f"nominal delvto {flavour} W/L = {w:g}/{l:g}", temp=temp, vdd=f"{vdd:g}", polarity=polarity(models, flavour),
        flavour=flavour, w=f"{w:g}", l=f"{l:g}", measure=NOMINAL_MEASURE)
    return runner.run(deck, models, [NOMINAL_MEASURE])[NOMINAL_MEASURE]


_AGAUSS = re.compile(r"(?i)\bagauss\s*\(\s*0\s*,\s*1(\.0*)?\s*,\s*1\s*\)")


def stepped(models, flavour, parameter, value):
    """The run-time model text with every mismatch draw of the flavour's subcircuit fixed, those of parameter at value
    (in its own sigmas) and the others at zero, so that a run takes one step of the kit's own draw."""
    switches = re.findall(r"(?im)^\.param\s.*?\bmc_mm_switch\s*=\s*([^\s{}']+)", models)
    if not switches or any(_number(value_) != 1 for value_ in switches):
        raise KitError(f"a step of {parameter} needs a model file that sets MC_MM_SWITCH to 1, it sets "
                       f"{', '.join(switches) or 'nothing'}")
    name = f"sky130_fd_pr__{flavour}"
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\b", models)
    if not found:
        raise KitError(f"the model file holds no subcircuit {name}")
    counts = {"stepped": 0}

    def fix(match):
        expression = match[3]
        if not _drawn(expression):
            return match[0]
        chosen = match[1].lower() == parameter.lower()
        counts["stepped"] += chosen
        return match[1] + match[2] + _AGAUSS.sub(f"({value:g})" if chosen else "(0)", expression)

    text = re.sub(r"(?is)\b(\w+)(\s*=\s*)(\{[^}]*\}|'[^']*')", fix, found[0])
    if not counts["stepped"]:
        raise KitError(f"{name} draws no mismatch on {parameter!r}")
    left = _AGAUSS.search(_joined(text))
    if left:
        raise KitError(f"{name} draws in a form that a step can't fix: {left[0]}")
    return models[:found.start()] + text + models[found.end():]
