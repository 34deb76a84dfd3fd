import hashlib
import json
import os
import re
import signal
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import SimulationError

FIELD = re.compile(r"\{\{(\w+)\}\}")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted|"
                        r"no such (vector|variable|command)|unable to open|undefined parameter|"
                        r"too (few|many) parameters", re.I)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# a process is hung when no run of it finishes for this long; a long deck that keeps finishing runs is not
HUNG_RUN_SECONDS = 900
# runs per ngspice process, so that a long deck is shared among workers
RUNS_PER_PROCESS = 800
PROGRESS_EVERY = 50
END_LINE = re.compile(r"^@@end (\d+)\s*$")
TEMPLATES = Path(__file__).parent
# read once, because os.umask sets as it reads and the runner writes from threads
UMASK = os.umask(0o022)
os.umask(UMASK)


def render(template, fields, word=str):
    """A template (a name in salix/spice, a path, or deck text that starts with *) with its fields filled in,
    each through word."""
    if isinstance(template, Path):
        text = template.read_text()
    else:
        text = (TEMPLATES / template).read_text() if not template.startswith("*") else template
    missing = sorted({name for name in FIELD.findall(text) if name not in fields})
    if missing:
        raise SimulationError(f"template {template} needs {', '.join(missing)}")
    return FIELD.sub(lambda match: word(fields[match[1]]), text)


@dataclass
class Run:
    params: dict
    step: float
    stop: float
    measures: list
    results: list
    echo: dict = field(default_factory=dict)
    kind: str = "runs"
    max_step: float = None
    # a run with an analysis line (a DC sweep, say) runs it in place of the transient
    analysis: str = None


@dataclass
class Deck:
    name: str
    folder: Path
    circuit: str
    runs: list
    files: dict = field(default_factory=dict)
    defaults: dict = field(default_factory=dict)
    label: str = None

    def control(self):
        lines = [".control"]
        for number, run in enumerate(self.runs):
            lines.append(f'echo "@@begin {number}"')
            # every run sets every parameter, because alterparam keeps the last run's value
            params = dict(self.defaults, **run.params)
            lines += [f"alterparam {key}={value:.9g}" for key, value in params.items()]
            largest = f" 0 {run.max_step:.4g}" if run.max_step is not None else ""
            lines += ["reset", run.analysis or f"tran {run.step:.4g} {run.stop:.6g}{largest}"]
            lines += run.measures
            names = list(run.results) + list(run.echo)
            lines.append(f'echo "@@result {number} ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
            lines.append(f'echo "@@end {number}"')
            # every tran keeps its plot, and a process slows with each plot that it holds
            lines.append("destroy all")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def text(self):
        return self.circuit.rstrip("\n") + "\n" + self.control()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise SimulationError(f"ngspice -v gave no version: {done.stdout.strip()[:200]}")
    return found[0]


def _include_targets(text, base):
    section_lib = re.compile(r"^\s*\.lib\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S+)", re.I | re.M)
    include = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)
    for match in section_lib.finditer(text):
        yield base / match[1].strip("\"'"), match[2].lower()
    for match in include.finditer(text):
        yield base / match[1].strip("\"'"), None


def _section(text, name):
    found = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text)
    if not found:
        raise SimulationError(f"no .lib section {name}")
    return found[1]


def content_key(deck_text, folder):
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(deck_text.encode())
    seen, pending = set(), list(_include_targets(deck_text, Path(folder)))
    while pending:
        path, section = pending.pop(0)
        path = Path(os.path.normpath(path))
        if (path, section) in seen:
            continue
        seen.add((path, section))
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        text = path.read_text(errors="replace")
        digest.update(f"{path.name}:{section}\n".encode())
        digest.update(text.encode())
        part = _section(text, section) if section else text
        pending += list(_include_targets(part, path.parent))
    return digest.hexdigest()


def atomic_write(path, text):
    """Write text, or bytes, to a temporary file beside path and rename it to path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    except OSError as error:
        # name the file that was to be written, not the temporary
        raise OSError(error.errno, error.strerror, str(path)) from None
    try:
        with os.fdopen(handle, "wb" if isinstance(text, bytes) else "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; give it the mode that open() would
        os.chmod(temporary, 0o666 & ~UMASK)
        os.replace(temporary, path)
    except BaseException:
        # a write that fails leaves neither a partial file nor its temporary
        Path(temporary).unlink(missing_ok=True)
        raise


def parse_log(log, deck):
    where = f"deck {deck.folder / 'deck.sp'}"
    blocks = re.split(r"(?m)^@@begin (\d+)\s*$", log)
    preamble = blocks[0]
    bad = [line.strip() for line in preamble.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SimulationError(f"{where}: ngspice: {bad[0]}")
    found = {}
    for number, body in zip(blocks[1::2], blocks[2::2]):
        number = int(number)
        run = deck.runs[number]
        bad = [line.strip() for line in body.splitlines() if ERROR_LINE.search(line)]
        if bad:
            raise SimulationError(f"{where}, run {number} ({_describe(run)}): ngspice: {bad[0]}")
        tagged = re.search(rf"(?m)^@@result {number} (.*)$", body)
        if not tagged or not re.search(rf"(?m)^@@end {number}\s*$", body):
            raise SimulationError(f"{where}, run {number}: no result line")
        values = {}
        for name, text in re.findall(r"(\w+)=(\S*)", tagged[1]):
            if not re.fullmatch(NUMBER, text):
                raise SimulationError(f"{where}, run {number}: measure {name} gave '{text}'")
            values[name] = float(text)
        for name in list(run.results) + list(run.echo):
            if name not in values:
                raise SimulationError(f"{where}, run {number}: measure {name} is missing")
        for name, (expected, tolerance) in run.echo.items():
            if not abs(values[name] - expected) <= tolerance:
                raise SimulationError(f"{where}, run {number}: {name} echoed {values[name]:.6g}, "
                                      f"asked for {expected:.6g}; the run did not take its parameters")
        found[number] = {name: values[name] for name in run.results}
    missing = [number for number in range(len(deck.runs)) if number not in found]
    if missing:
        raise SimulationError(f"{where}: runs {missing[:5]} printed nothing")
    return [found[number] for number in range(len(deck.runs))]


def _describe(run):
    return " ".join(f"{key}={value:.4g}" for key, value in run.params.items())


class Progress:
    """Counts of finished runs per kind of a deck, printed every few runs and at the end."""

    def __init__(self, deck, stream, every=PROGRESS_EVERY):
        self.label = deck.label or deck.name
        self.stream = stream
        self.every = every
        self.kinds = [run.kind for run in deck.runs]
        self.planned = {kind: self.kinds.count(kind) for kind in dict.fromkeys(self.kinds)}
        self.done = dict.fromkeys(self.planned, 0)

    def finished(self, number):
        kind = self.kinds[number]
        self.done[kind] += 1
        if self.done[kind] % self.every == 0 or self.done[kind] == self.planned[kind]:
            print(f"{self.label} {kind}: {self.done[kind]} of {self.planned[kind]} runs", file=self.stream, flush=True)

    def cached(self):
        for kind, count in self.planned.items():
            print(f"{self.label} {kind}: {count} of {count} runs from the cache", file=self.stream, flush=True)


class Stopped(BaseException):
    """A signal that stopped the runs, with the exit status that a shell gives for it."""

    def __init__(self, signal_number):
        self.signal_number = signal_number
        self.status = 128 + signal_number
        super().__init__(signal.Signals(signal_number).name)


class Processes:
    """Every ngspice process that runners of this program have started and not yet reaped."""

    def __init__(self):
        # reentrant, because the signal handler takes it in the main thread, which may hold it already
        self._lock = threading.RLock()
        self._live = set()
        self.stopping = False

    def start(self, arguments, **options):
        with self._lock:
            if self.stopping:
                raise SimulationError("runs were stopped")
            process = subprocess.Popen(arguments, **options)
            self._live.add(process)
        return process

    def finished(self, process):
        with self._lock:
            self._live.discard(process)

    def pids(self):
        with self._lock:
            return sorted(process.pid for process in self._live)

    def stop(self):
        """Kill every live process and start no more; each one's thread reaps it."""
        with self._lock:
            self.stopping = True
            for process in self._live:
                process.kill()


PROCESSES = Processes()


def stop_on_signals():
    """On SIGINT and SIGTERM, kill the ngspice processes, then raise Stopped in the main thread.

    Returns the handlers that were in place, for restore_signals."""
    def handler(number, frame):
        PROCESSES.stop()
        raise Stopped(number)
    return {number: signal.signal(number, handler) for number in (signal.SIGINT, signal.SIGTERM)}


def restore_signals(previous):
    for number, handler in previous.items():
        signal.signal(number, handler)


class Runner:
    def __init__(self, build, workers=1, cache=True, progress=None):
        self.build = Path(build)
        self.use_cache = cache
        if int(workers) < 1:
            raise SimulationError(f"{workers} workers; give at least 1")
        self.workers = int(workers)
        self.cache = self.build / "cache"
        self.spiceinit = self.build / "spiceinit"
        self.progress = progress
        self.stats = {"processes": 0, "transients": 0, "cached_runs": 0}
        self.by_label = {}
        self._lock = threading.Lock()
        # callers may run decks from more threads than workers; no more than workers ngspice processes run at once
        self._slots = threading.BoundedSemaphore(self.workers)

    def _environment(self):
        atomic_write(self.spiceinit / ".spiceinit", SPICEINIT)
        environment = dict(os.environ)
        environment.update(SPICE_USERINIT_DIR=str(self.spiceinit.resolve()), OMP_NUM_THREADS="1",
                           OPENBLAS_NUM_THREADS="1")
        return environment

    def _cached(self, key):
        path = self.cache / f"{key}.json"
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            body = json.dumps(entry["results"], sort_keys=True)
            if entry["key"] != key or hashlib.sha256(body.encode()).hexdigest() != entry["content"]:
                raise ValueError
        except (ValueError, KeyError, TypeError):
            path.unlink()
            return None
        return entry["results"]

    def _store(self, key, results):
        body = json.dumps(results, sort_keys=True)
        entry = {"key": key, "content": hashlib.sha256(body.encode()).hexdigest(), "results": results}
        atomic_write(self.cache / f"{key}.json", json.dumps(entry))

    def _simulate(self, deck, progress):
        """Run ngspice on the deck, counting runs as their end lines arrive."""
        process = PROCESSES.start(["ngspice", "-b", "deck.sp"], cwd=deck.folder, env=self._environment(),
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        stopped = threading.Event()

        def stop():
            stopped.set()
            process.kill()

        hung = threading.Timer(HUNG_RUN_SECONDS, stop)
        hung.start()
        lines = []
        try:
            for line in process.stdout:
                lines.append(line)
                finished = END_LINE.match(line)
                if finished:
                    hung.cancel()
                    hung = threading.Timer(HUNG_RUN_SECONDS, stop)
                    hung.start()
                    if progress is not None:
                        progress.finished(int(finished[1]))
            process.wait()
        finally:
            hung.cancel()
            if process.poll() is None:
                process.kill()
                process.wait()
            PROCESSES.finished(process)
        if PROCESSES.stopping:
            raise SimulationError(f"deck {deck.folder / 'deck.sp'}: stopped")
        if stopped.is_set():
            atomic_write(deck.folder / "ngspice.log", "".join(lines))
            raise SimulationError(f"deck {deck.folder / 'deck.sp'}: no run finished in {HUNG_RUN_SECONDS} s, "
                                  f"so ngspice was stopped")
        return process.returncode, "".join(lines)

    def run_parts(self, make, runs, limit=RUNS_PER_PROCESS):
        """Runs split into even parts of at most limit, each a deck from make(part, runs), run side by side."""
        count = max(1, -(-len(runs) // limit))
        size = -(-len(runs) // count)
        chunks = [runs[first:first + size] for first in range(0, len(runs), size)]
        decks = [make(None if count == 1 else number + 1, chunk) for number, chunk in enumerate(chunks)]
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            found = list(pool.map(self.run, decks))
        return [result for part in found for result in part]

    def run(self, deck):
        deck.folder.mkdir(parents=True, exist_ok=True)
        for name, text in deck.files.items():
            atomic_write(deck.folder / name, text)
        text = deck.text()
        atomic_write(deck.folder / "deck.sp", text)
        key = content_key(text, deck.folder)
        progress = Progress(deck, self.progress) if self.progress is not None else None
        cached = self._cached(key) if self.use_cache else None
        label = self.by_label.setdefault(deck.label or deck.name, {"processes": 0, "transients": 0, "cached_runs": 0})
        if cached is not None:
            with self._lock:
                self.stats["cached_runs"] += len(deck.runs)
                label["cached_runs"] += len(deck.runs)
            if progress is not None:
                progress.cached()
            return cached
        with self._slots:
            returncode, log = self._simulate(deck, progress)
        atomic_write(deck.folder / "ngspice.log", log)
        with self._lock:
            for counts in (self.stats, label):
                counts["processes"] += 1
                counts["transients"] += len(deck.runs)
        if returncode != 0:
            lines = log.strip().splitlines()
            # the last line is often the circuit's title, so the first error line is named where there is one
            shown = next((line.strip() for line in lines if ERROR_LINE.search(line)), lines[-1] if lines else "no output")
            raise SimulationError(f"deck {deck.folder / 'deck.sp'}: ngspice exited with {returncode}: {shown}")
        results = parse_log(log, deck)
        if self.use_cache:
            self._store(key, results)
        return results
