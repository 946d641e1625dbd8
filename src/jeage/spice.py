# ---------------------------------------------------------------------------
# spice.py  ngspice job runner with a content-addressed cache
# ---------------------------------------------------------------------------

import concurrent.futures
import contextlib
import functools
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import threading
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .errors import SimulationError
from .kit import project_path

# Simulator options of every deck, and of signoff's runs through [spice] options.
# The default gmin of 1e-12 S adds some 2 pA per junction, more than the cells leak.
OPTIONS = "gmin=1e-15"

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
INCLUDE = re.compile(r"^[ \t]*(?:\.include|\.inc)[ \t]+[\"']?([^\s\"']+)[\"']?"
                     r"|^[ \t]*\.lib[ \t]+[\"']?([^\s\"']+)[\"']?[ \t]+\S+",
                     re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^(?:Error|ERROR)\b|\bfailed!|^\s*Fatal|not found|cannot open|doAnalyses",
                   re.MULTILINE)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def render(template_name, **values):
    path = project_path("decks", "spice", template_name)
    return Template(path.read_text()).substitute(options=OPTIONS, **values)


@dataclass
class Job:
    name: str
    deck: str
    expected: list = field(default_factory=list)
    model_parameters: list = field(default_factory=list)

    def includes(self):
        return [Path(name) for name in included_names(self.deck)]


@functools.lru_cache(maxsize=None)
def ngspice_version(executable="ngspice"):
    if shutil.which(executable) is None:
        raise SimulationError(f"ngspice ({executable}) is not on PATH")
    result = subprocess.run([executable, "--version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-\S+", result.stdout)
    if match is None:
        raise SimulationError(f"cannot read the ngspice version from '{result.stdout.strip()}'")
    return match.group(0)


def included_names(text):
    """Files named by .include and by .lib FILE SECTION; a lone .lib opens a section."""
    return [include or library for include, library in INCLUDE.findall(text)]


def file_digest(path):
    """SHA-256 of a file and of every file it includes, depth first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"included file {path} not found")
    status = path.stat()
    return content_digest(str(path), status.st_mtime_ns, status.st_size)


# Keyed by modification time and size too, so that a file rewritten within one
# process (an aged netlist of a fault study) is read again
@functools.lru_cache(maxsize=None)
def content_digest(name, modified_ns, size):
    path = Path(name)
    digest = hashlib.sha256(path.read_bytes())
    for included in included_names(path.read_text(errors="replace")):
        child = Path(included) if os.path.isabs(included) else path.parent / included
        if child != path:
            digest.update(file_digest(child).encode())
    return digest.hexdigest()


file_digest.cache_clear = content_digest.cache_clear


def job_key(job):
    """Key of the deck with each included path replaced by its content's digest, so
    that equal netlists at different paths share their results."""
    text = job.deck
    for name in sorted(set(included_names(job.deck)), key=len, reverse=True):
        text = text.replace(name, file_digest(Path(name)))
    digest = hashlib.sha256(text.encode())
    digest.update(ngspice_version().encode())
    for path in job.includes():
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def parse_results(job, log_text):
    errors = [line for line in log_text.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"deck {job.name}: ngspice reported: {errors[0].strip()}")
    results = {}
    for line in log_text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"deck {job.name}: result {match.group(1)} is "
                                      f"'{match.group(2)}', not a finite number")
            results[match.group(1)] = value

    # Model parameters as showmod prints them, one name and value a line
    for name in job.model_parameters:
        match = re.search(rf"^\s*{re.escape(name)}\s+(\S+)\s*$", log_text, re.MULTILINE)
        if match is None:
            raise SimulationError(f"deck {job.name}: showmod printed no {name}")
        try:
            results[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"deck {job.name}: {name} is '{match.group(1)}', "
                                  "not a number") from None
    missing = [key for key in job.expected if key not in results]
    if missing:
        raise SimulationError(f"deck {job.name}: no value for {', '.join(missing[:5])}")
    return results


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

# Cells characterised side by side each run a pool of their own, so the count of
# ngspice processes is held by one limit, and two pools that reach the same job
# (a threshold deck of a shared geometry) take turns on its run folder.
_process_limit = None
_key_locks     = defaultdict(threading.Lock)
_key_guard     = threading.Lock()


def limit_processes(count):
    """At most COUNT ngspice processes at once in this process, from now on."""
    global _process_limit
    if count < 1:
        raise SimulationError(f"a limit of {count} ngspice processes runs nothing")
    _process_limit = threading.BoundedSemaphore(count)


def key_lock(key):
    with _key_guard:
        return _key_locks[key]


def run_job(job, build=None):
    build = Path(build or project_path("build"))
    key = job_key(job)
    with key_lock(key):
        return cached_or_run(job, key, build)


def cache_path(key, build):
    return Path(build) / "cache" / f"{key}.json"


def cached_results(job, build=None):
    """The cached results of JOB, or None where it has not run."""
    cached = cache_path(job_key(job), build or project_path("build"))
    return json.loads(cached.read_text())["results"] if cached.is_file() else None


def store_results(job, results, build=None):
    """RESULTS under the key of JOB, as if it had run alone; a reader never sees half."""
    missing = [key for key in job.expected if key not in results]
    if missing:
        raise SimulationError(f"deck {job.name}: no value for {', '.join(missing[:5])}")
    cached = cache_path(job_key(job), build or project_path("build"))
    cached.parent.mkdir(parents=True, exist_ok=True)
    temporary = cached.with_name(f"{cached.stem}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(json.dumps({"job": job.name, "results": results}, indent=1))
    temporary.replace(cached)


def cached_or_run(job, key, build):
    cached = cache_path(key, build)
    if cached.is_file():
        return json.loads(cached.read_text())["results"]

    folder = build / "runs" / key
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / "job.txt").write_text(job.name + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    limit = _process_limit or contextlib.nullcontext()
    with limit:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, env=environment)
    log_text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log_text)
    if result.returncode < 0:
        raise SimulationError(f"deck {job.name}: ngspice killed by signal {-result.returncode}")
    if result.returncode != 0:
        raise SimulationError(f"deck {job.name}: ngspice exited {result.returncode} "
                              f"(see {folder / 'ngspice.log'})")
    results = parse_results(job, log_text)
    store_results(job, results, build)
    shutil.rmtree(folder, ignore_errors=True)
    return results


def usage():
    """A monotonic clock in seconds, and the CPU seconds of every finished child process."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic(), children.ru_utime + children.ru_stime


def side_by_side(task, items, at_once=None):
    """TASK on every item, AT_ONCE of them together; any failure is raised after
    all have ended."""
    if not items:
        return []
    with concurrent.futures.ThreadPoolExecutor(max_workers=at_once or len(items)) as pool:
        futures = [pool.submit(task, item) for item in items]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def run_jobs(jobs, workers=None, build=None):
    """Run JOBS in a pool; any failure is raised after the pool drains."""
    workers = workers or os.cpu_count()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, build) for job in jobs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
