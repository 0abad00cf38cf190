"""ngspice in batch mode: one run folder a worker, a cache keyed by deck, models and version."""

import atexit
import concurrent.futures
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

from swems import SwemsError, counted, files

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"

ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|no convergence|"
    r"could not find a valid modelname|undefined parameter|unable to open|gmin stepping failed|"
    r"source stepping failed|is not a valid .* line|no such vector|unknown subckt|cannot compute",
    re.I)
# ngspice's three ways to the operating point before its transient operating point, in the order it tries them
STEPPING = re.compile(r"^\s*warning:\s*(dynamic gmin|true gmin|source) stepping failed\s*$", re.I)
TRANSIENT_OP_DONE = re.compile(r"^\s*note:\s*transient op finished successfully\s*$", re.I)
# the note that a run keeps, in its values and in the cache, when its start came from the transient operating point
TRANSIENT_OP = "transient operating point"
# key of the notes in a cache file; no measure name starts with #
NOTES = "#notes"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
VALUE = re.compile(rf"^\s*([a-z_][\w.]*)\s*=\s*({NUMBER})\s*$", re.I)


class RunError(SwemsError):
    pass


class Values(dict):
    """{measure: value} of one run, and the notes that came with it (TRANSIENT_OP where the start came from ngspice's
    transient operating point)."""

    def __init__(self, values, notes=()):
        super().__init__(values)
        self.notes = tuple(notes)


class Progress:
    """A bar redrawn in place on a terminal; in a log, one line at every tenth of the decks."""

    def __init__(self, label, total, stream=None):
        self.label, self.total = label, total
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()
        self.shown = -1

    def show(self, done):
        if self.terminal:
            step = done * 20 // self.total
            if step != self.shown:
                self.shown = step
                bar = "#" * step + "." * (20 - step)
                print(f"\r{self.label} [{bar}] {done}/{self.total} decks", end="", file=self.stream, flush=True)
            return
        tenth = done * 10 // self.total
        if tenth != self.shown:
            self.shown = tenth
            print(f"{self.label}: {done}/{self.total} decks", file=self.stream, flush=True)

    def close(self):
        if self.terminal:
            print(file=self.stream, flush=True)


@functools.cache
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not found:
        raise RunError(f"can't read the ngspice version from: {done.stdout[:200]}")
    return found[1]


def cache_key(deck, models):
    digest = hashlib.sha256()
    for part in (deck, models, ngspice_version()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def transient_op_start(said):
    """True where the only error lines of said are the three stepping failures, every one of them, and ngspice's
    transient operating point finished after the last."""
    lines = said.splitlines()
    failed = [number for number, line in enumerate(lines) if ERRORS.search(line)]
    if not failed or not all(STEPPING.match(lines[number]) for number in failed):
        return False
    kinds = {STEPPING.match(lines[number])[1].lower() for number in failed}
    if kinds != {"dynamic gmin", "true gmin", "source"}:
        return False
    return any(TRANSIENT_OP_DONE.match(line) for line in lines[failed[-1] + 1:])


def parse(text, wanted, said=None, transient_op=False):
    """Values {name: value} of the wanted measures in text; an ngspice error in text or said, or a missing measure,
    raises. With transient_op, a start that ngspice reached only through its transient operating point is taken,
    and the values carry the note TRANSIENT_OP; the caller must then check each copy's start."""
    said = text if said is None else said
    notes = ()
    if transient_op and transient_op_start(said):
        notes = (TRANSIENT_OP,)
    else:
        errors = [line.strip() for line in said.splitlines() if ERRORS.search(line)]
        if errors:
            raise RunError("ngspice: " + "; ".join(errors[:3]))
    values = {}
    for line in text.splitlines():
        if found := VALUE.match(line):
            values[found[1].lower()] = float(found[2])
    # a name such as delvto:m.x_k0.x5.msky130_fd_ asks for a cell of a show table
    if any(":" in name for name in wanted):
        values |= show_values(text)
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise RunError(f"{counted(len(missing), 'measure')} missing, first {missing[0]}")
    return Values({name: values[name.lower()] for name in wanted}, notes)


def show_values(text):
    """{parameter:device: value} of the tables that ngspice's show command printed, in lower case. Each table opens
    with a row of device names and ends at a blank line; a row whose values are not one number a device, or a name
    that two columns share, raises."""
    values, devices = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            devices = None
        elif words[0] == "device" and len(words) > 1:
            devices = [word.lower() for word in words[1:]]
        elif devices is not None and words[0] != "model":
            numbers = words[1:]
            if len(numbers) != len(devices) or not all(re.fullmatch(NUMBER, word, re.I) for word in numbers):
                raise RunError(f"a show table row does not give one number for each of its {len(devices)} devices: "
                               f"{line.strip()!r}")
            for device, number in zip(devices, numbers):
                key = f"{words[0].lower()}:{device}"
                if key in values:
                    raise RunError(f"the show tables give {key} twice")
                values[key] = float(number)
    return values


def remove_stale_folders(parent):
    """Removes worker folders whose process has ended, as after a kill that gave no time to clean up."""
    if not parent.is_dir():
        return
    for folder in parent.iterdir():
        found = re.fullmatch(r"worker\d+-pid(\d+)-\w+", folder.name)
        if found and folder.is_dir() and not _alive(int(found[1])):
            shutil.rmtree(folder, ignore_errors=True)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Runner:
    """Runs decks, each with its own model file, through a pool of workers."""

    def __init__(self, build="build", workers=None, executor=None, progress=True):
        self.build = Path(build)
        self.workers = workers or max(1, len(os.sched_getaffinity(0)))
        self.executor = executor
        self.progress = progress
        self.counter = 0
        self.lock = threading.Lock()
        self.hits = 0
        self.runs = 0
        self.cpu_seconds = 0.0
        self.folders = []
        self.free = []
        self.written = {}
        # (first line of the deck, notes) of every run and cache hit that came with notes, in order
        self.noted = []
        atexit.register(self.close)

    def _take_folder(self):
        # a folder of its own for each running worker of each process, because signoff runs two swems commands at once
        with self.lock:
            if self.free:
                return self.free.pop()
            self.counter += 1
            number = self.counter
        if number == 1:
            remove_stale_folders(self.build / "run")
        (self.build / "run").mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"worker{number}-pid{os.getpid()}-", dir=self.build / "run"))
        (folder / ".spiceinit").write_text(SPICEINIT)
        with self.lock:
            self.folders.append(folder)
        return folder

    def close(self):
        """Removes this runner's worker folders; failed decks were copied to build/failed already."""
        with self.lock:
            for folder in self.folders:
                shutil.rmtree(folder, ignore_errors=True)
            self.folders.clear()
            self.free.clear()
            self.written.clear()

    def _cached(self, key):
        path = self.build / "cache" / key[:2] / f"{key}.json"
        try:
            values = json.loads(path.read_text())
        except (FileNotFoundError, json.JSONDecodeError):
            return path, None
        # a cache file that is not a table of values with a list of notes is run again
        notes = values.get(NOTES, []) if isinstance(values, dict) else None
        if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
            return path, None
        return path, values

    def run(self, deck, models, wanted, transient_op=False):
        """Values of the wanted measures of deck; transient_op takes a start through ngspice's transient operating
        point (see parse), and the note comes with the values on a cache hit as well."""
        key = cache_key(deck, models)
        path, values = self._cached(key)
        notes = tuple(values.pop(NOTES, ())) if values is not None else ()
        # a start through the transient operating point stays refused to a caller that does not take it, so that one
        # runs the deck again and keeps it with ngspice's words
        if values is not None and set(wanted) <= set(values) and (transient_op or not notes):
            with self.lock:
                self.hits += 1
            return self._noted(deck, Values({name: values[name] for name in wanted}, notes))
        folder = self._take_folder()
        try:
            return self._noted(deck, self._run_in(folder, key, path, deck, models, wanted, transient_op))
        finally:
            with self.lock:
                self.free.append(folder)

    def _noted(self, deck, values):
        if values.notes:
            with self.lock:
                self.noted.append((deck.splitlines()[0].lstrip("* ").strip(), values.notes))
        return values

    def _run_in(self, folder, key, path, deck, models, wanted, transient_op=False):
        digest = hashlib.sha256(models.encode()).hexdigest()
        if self.written.get(folder) != digest:
            (folder / "models.spice").write_text(models)
            self.written[folder] = digest
        (folder / "deck.sp").write_text(deck)
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
        # stderr apart, because ngspice's notes on it can land inside a printed line of stdout
        with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err,
                                       env=environment, stdin=subprocess.DEVNULL)
            # wait4 gives this child's own CPU time, where os.times would mix in the other workers' runs
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.runs += 1
            self.cpu_seconds += usage.ru_utime + usage.ru_stime
        text = (folder / "ngspice.log").read_text(errors="replace")
        said_text = (folder / "ngspice.err").read_text(errors="replace") + text
        try:
            if process.returncode:
                said = [line.strip() for line in said_text.splitlines() if ERRORS.search(line)] or said_text.strip().splitlines()[-2:]
                raise RunError(f"ngspice exited with {process.returncode}: " + "; ".join(said[:3]))
            values = parse(text, wanted, said_text, transient_op)
        except RunError as error:
            kept = self.build / "failed" / key[:16]
            kept.mkdir(parents=True, exist_ok=True)
            for name in ("deck.sp", "models.spice"):
                shutil.copy(folder / name, kept / name)
            for name in ("ngspice.log", "ngspice.err"):
                shutil.copy(folder / name, kept / name)
            raise RunError(f"{error}; deck kept in {kept}") from None
        files.write_atomic(path, json.dumps({**values, NOTES: list(values.notes)} if values.notes else values))
        return values

    def map(self, jobs, label=""):
        """Runs (deck, models, wanted) or (deck, models, wanted, transient_op) jobs; returns their values in order, or
        raises the first error."""
        jobs = list(jobs)
        results = [None] * len(jobs)
        own = self.executor is None
        pool = self.executor or concurrent.futures.ThreadPoolExecutor(self.workers)
        try:
            futures = {pool.submit(self.run, *job): index for index, job in enumerate(jobs)}
            progress = Progress(label, len(jobs)) if self.progress and len(jobs) > 4 else None
            for done_count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                results[futures[future]] = future.result()
                if progress:
                    progress.show(done_count)
            if progress:
                progress.close()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        finally:
            if own:
                pool.shutdown(wait=True, cancel_futures=True)
        return results
