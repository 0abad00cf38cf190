"""CPU of the reference against the brute force: the same samples, one deck a sample on the full kit library."""

import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

from swems import SwemsError, benches, files
from swems.mismatch import reference
from swems.mismatch.device import Device, parse_geometry
from swems.spice.runner import Runner, ngspice_version

BRUTE_SEED = 5000


def brute_deck(device, bias, seed):
    """(deck, measures) of every bench once, as signoff runs a sample, with the whole mismatch section parsed by
    ngspice itself."""
    copies = reference.every_bench(device)
    deck = benches.render(title=f"swems brute force {device.label} sample seed {seed}",
                          models_line=f'.lib "{device.path}" {device.sections[0].name}', copies=copies, bias=bias,
                          temp=device.temp, seed=seed)
    return deck, benches.measures(copies)


def measure(device, samples, workers, build):
    """{step: CPU and wall seconds}, both steps on an empty cache, so no run is skipped."""
    found = {}
    setup = Runner(Path(build, "setup"), workers=workers, progress=False)
    bias = device.bench_bias(setup, device.bias(setup))

    runner = Runner(Path(build, "reference"), workers=workers)
    started = time.time()
    frame = reference.run(runner, device, bias, list(benches.BENCHES), samples=samples)
    found["reference"] = {"cpu_seconds": runner.cpu_seconds, "wall_seconds": time.time() - started, "decks": runner.runs,
                          "rows": len(frame)}

    runner = Runner(Path(build, "brute"), workers=workers)
    started = time.time()
    jobs = []
    for index in range(samples):
        deck, names = brute_deck(device, bias, BRUTE_SEED + index)
        jobs.append((deck, "* unused: the deck reads the kit's library\n", names))
    runner.map(jobs, f"brute force {device.label}")
    found["brute"] = {"cpu_seconds": runner.cpu_seconds, "wall_seconds": time.time() - started, "decks": runner.runs}
    found["ratio"] = found["brute"]["cpu_seconds"] / found["reference"]["cpu_seconds"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swems.perf", description=__doc__)
    parser.add_argument("flavour")
    parser.add_argument("geometry", help="W/L in um")
    parser.add_argument("--samples", type=int, default=reference.SAMPLES, help="samples of each bench (default 1000)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default every core)")
    parser.add_argument("--record", default="build/runs", help="folder of the run record (default build/runs)")
    args = parser.parse_args(argv)
    try:
        device = Device(args.flavour, *parse_geometry(args.geometry))
        if args.samples < 2:
            raise SwemsError(f"want 2 or more samples, not {args.samples}")
        with tempfile.TemporaryDirectory(prefix="swems-perf-") as build:
            found = measure(device, args.samples, args.jobs, build)
    except SwemsError as error:
        print(f"swems.perf: error: {error}", file=sys.stderr)
        return 2
    found |= {"flavour": device.flavour, "w": device.w, "l": device.l, "samples": args.samples, "ngspice": ngspice_version(),
              "benches": list(benches.BENCHES)}
    path = Path(args.record, f"perf_{device.flavour}_{device.key}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    files.write_atomic(path, json.dumps(found, indent=1, sort_keys=True) + "\n")
    print(f"| step | decks | CPU s | wall s |\n|---|---|---|---|")
    for step in ("reference", "brute"):
        print(f"| {step} | {found[step]['decks']} | {found[step]['cpu_seconds']:.0f} | {found[step]['wall_seconds']:.0f} |")
    print(f"brute force over reference, CPU: {found['ratio']:.1f}; record in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
