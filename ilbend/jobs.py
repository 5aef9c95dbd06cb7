"""Stage 4, job pool and cache: every ngspice run goes through one pool.

- One run folder per worker; one thread per ngspice run (`set num_threads=1` in every deck).
  ngspice runs through ilbend.tools, so Ctrl-C, SIGTERM and tools.stop_all() end it.
- Results are cached by a SHA-256 of the whole deck text plus the contents of every file it
  reads (.include/.lib, followed recursively). A cache hit starts no ngspice process and returns
  the stored outputs byte for byte.
- The cache checks itself: each entry holds a manifest of the SHA-256 of its files, written last,
  and the entry appears whole (a folder renamed into place) or not at all. An entry that fails
  the check (edited, truncated, missing a file, bad JSON, a partial folder of a killed run) is
  named in a warning, moved aside into <cache>/corrupt/ (never deleted) and simulated again.
- A lock per deck (<cache>/locks/<key>.lock) keeps two runs sharing a cache from simulating the
  same deck at once: the second waits, then reads the entry. <cache>/started.log lists every
  ngspice run started against the cache (deck hash, job name), one a line.
- The pool is a `concurrent.futures.Executor`: `submit(job)` returns a Future, so an existing
  distributed engine (any Executor) can take over by passing it as `executor`.
- A run that fails, or whose measurements are missing, raises RunError: it never yields a number.
  The first failed run halts the pool: no queued run starts ngspice after it.
"""
from __future__ import annotations

import concurrent.futures as cf
import contextlib
import fcntl
import functools
import hashlib
import json
import logging
import os
import re
import tempfile
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import tools
from .cores import default_workers
from .errors import IlbendError, RunError

CACHE_FORMAT = "ilbend-cache-2"      # part of every key: entries of an older layout are never read
LOCK_POLL_S = 0.05                   # how often a run waiting for another's lock looks again
logger = logging.getLogger("ilbend.cache")
_INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.I | re.M)
_RESULT = re.compile(r"^RESULT\s+(.*)$", re.M)


@dataclass(frozen=True)
class Job:
    """One ngspice run: the deck text and the names of the RESULT rows it must print.

    The deck prints each measurement as a line `RESULT key value [value ...]` (echo in .control).
    `expect` lists the keys that must all be present with numeric values."""
    name: str
    deck: str
    expect: tuple[str, ...]
    files: tuple[tuple[str, str], ...] = ()   # extra files written beside the deck: (name, text)


@dataclass
class Result:
    """The outputs of one job: measured values by key, and the ngspice log text."""
    name: str
    key: str                      # the cache key (deck hash)
    values: dict = field(default_factory=dict)
    log: str = ""
    cached: bool = False


@functools.lru_cache(maxsize=4096)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def _included_files(text: str, base: Path, seen: set) -> None:
    for m in _INCLUDE.finditer(text):
        p = Path(m.group(1))
        if not p.is_absolute():
            p = base / p
        p = p.resolve()
        if str(p) in seen or not p.is_file():
            continue
        seen.add(str(p))
        try:
            sub = p.read_text(errors="replace")
        except OSError:
            continue
        _included_files(sub, p.parent, seen)


@functools.lru_cache(maxsize=256)
def _includes_digest(include_lines: str) -> str:
    seen: set = set()
    _included_files(include_lines, Path("/"), seen)
    h = hashlib.sha256()
    for p in sorted(seen):
        st = os.stat(p)
        h.update(p.encode())
        h.update(_file_digest(p, st.st_mtime_ns, st.st_size).encode())
    return h.hexdigest()


def deck_hash(job: Job) -> str:
    """SHA-256 of the cache format, the deck text, the extra files, and every model file the deck reads."""
    h = hashlib.sha256()
    h.update(CACHE_FORMAT.encode())
    h.update(job.deck.encode())
    for name, text in job.files:
        h.update(name.encode())
        h.update(text.encode())
    texts = [job.deck] + [t for _, t in job.files]
    includes = "\n".join(m.group(0).strip() for t in texts for m in _INCLUDE.finditer(t))
    h.update(_includes_digest(includes).encode())
    return h.hexdigest()


def parse_results(log: str, expect: tuple[str, ...], name: str) -> dict:
    """Read `RESULT key v1 [v2 ...]` lines; raise RunError if any expected key is missing or not numeric."""
    values: dict = {}
    for line in _RESULT.findall(log):
        parts = line.split()
        if not parts:
            continue
        key, rest = parts[0], parts[1:]
        try:
            nums = [float(x) for x in rest]
        except ValueError:
            raise RunError(f"{name}: measurement {key} is not a number: {' '.join(rest)!r} "
                           f"(a .meas failed; see the ngspice log)")
        if not nums:
            raise RunError(f"{name}: measurement {key} has no value")
        values[key] = nums[0] if len(nums) == 1 else nums
    missing = [k for k in expect if k not in values]
    if missing:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise RunError(f"{name}: measurement(s) missing: {', '.join(missing[:8])}"
                       f"{' ...' if len(missing) > 8 else ''}\n--- ngspice log tail ---\n{tail}")
    return values


def _sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


class Cache:
    """The ngspice result cache: <root>/<key[:2]>/<key>/ holds deck.sp, ngspice.log, result.json and,
    written last, manifest.json (the deck hash and the SHA-256 of each of those files)."""

    FILES = ("deck.sp", "ngspice.log", "result.json")

    def __init__(self, root: str | Path):
        self.root = Path(root)
        try:
            (self.root / "locks").mkdir(parents=True, exist_ok=True)
        except OSError as e:
            raise IlbendError(f"cache folder {self.root}: cannot be created ({e.strerror}); give --cache "
                              f"(or ILBEND_CACHE) a folder you can write") from None
        if not os.access(self.root, os.W_OK | os.X_OK):
            raise IlbendError(f"cache folder {self.root}: not writable; give --cache (or ILBEND_CACHE) a "
                              f"folder you can write")

    def entry(self, key: str) -> Path:
        return self.root / key[:2] / key

    @contextlib.contextmanager
    def locked(self, key: str, check):
        """Hold the lock of `key` (across processes); while waiting, call `check()`, which raises to give up."""
        with open(self.root / "locks" / f"{key}.lock", "a") as fh:
            while True:
                check()
                try:
                    fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    break
                except BlockingIOError:
                    time.sleep(LOCK_POLL_S)
            try:
                yield
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)

    def read(self, key: str) -> tuple[dict, str] | None:
        """(values, log) of a sound entry; None when there is none. Call with the key's lock held.

        An unsound entry, and any partial folder a killed run left for this key, is named in a
        warning and moved aside, and None is returned (the deck is simulated again)."""
        entry = self.entry(key)
        for partial in sorted(entry.parent.glob(f".tmp-{key}-*")):
            self._move_aside(partial, key, "partial entry left by a stopped run")
        if not entry.exists():
            return None
        try:
            return self._verified(entry, key)
        except (OSError, ValueError) as e:
            self._move_aside(entry, key, e.strerror if isinstance(e, OSError) else str(e))
            return None

    def _verified(self, entry: Path, key: str) -> tuple[dict, str]:
        """Raises ValueError (or OSError) naming what is wrong with the entry."""
        if not (entry / "manifest.json").is_file():
            raise ValueError("manifest.json is missing (a partial entry)")
        try:
            manifest = json.loads((entry / "manifest.json").read_bytes())
        except ValueError as e:
            raise ValueError(f"manifest.json is not valid JSON ({e})") from None
        sums = manifest.get("sha256") if isinstance(manifest, dict) else None
        if not isinstance(sums, dict) or manifest.get("deck") != key:
            raise ValueError("manifest.json does not describe this entry (another deck, or edited)")
        data = {}
        for name in self.FILES:
            path = entry / name
            if not path.is_file():
                raise ValueError(f"{name} is missing")
            data[name] = path.read_bytes()
            if _sha256(data[name]) != sums.get(name):
                raise ValueError(f"{name} ({len(data[name])} bytes) does not match its SHA-256 in manifest.json "
                                 f"(edited or truncated)")
        return json.loads(data["result.json"]), data["ngspice.log"].decode()

    def _move_aside(self, path: Path, key: str, problem: str) -> None:
        (self.root / "corrupt").mkdir(exist_ok=True)
        n = 1
        while (self.root / "corrupt" / f"{key}-{n}").exists():
            n += 1
        dest = self.root / "corrupt" / f"{key}-{n}"
        try:
            os.rename(path, dest)
        except OSError as e:
            raise RunError(f"cache entry {path}: {problem}, and it cannot be moved aside ({e.strerror}); "
                           f"move it out of the cache (e.g. into {self.root / 'corrupt'}) and run again") from None
        logger.warning("ilbend: cache entry %s: %s; moved to %s, simulating the deck again", path, problem, dest)

    def write(self, key: str, deck: str, values: dict, log_text: str) -> None:
        """Store an entry whole or not at all (a temporary folder, manifest last, renamed into place).
        Call with the key's lock held, after read() found no sound entry."""
        entry = self.entry(key)
        entry.parent.mkdir(exist_ok=True)
        data = {"deck.sp": deck.encode(), "ngspice.log": log_text.encode(),
                "result.json": json.dumps(values, sort_keys=True).encode()}
        tmp = Path(tempfile.mkdtemp(dir=entry.parent, prefix=f".tmp-{key}-"))
        for name, blob in data.items():
            (tmp / name).write_bytes(blob)
        manifest = {"deck": key, "sha256": {name: _sha256(blob) for name, blob in data.items()}}
        (tmp / "manifest.json").write_text(json.dumps(manifest, indent=1, sort_keys=True))
        os.rename(tmp, entry)

    def note_started(self, key: str, name: str) -> None:
        """Append `key name` to started.log (one write, so lines of concurrent runs do not mix)."""
        fd = os.open(self.root / "started.log", os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o666)
        try:
            os.write(fd, f"{key} {name}\n".encode())
        finally:
            os.close(fd)


class NgspiceRunner:
    """Runs one job in a worker's own run folder, through the cache.

    The first failure halts the runner: every later run raises RunError without starting ngspice."""

    def __init__(self, cache: Cache, run_dir: Path):
        self.cache = cache
        self.run_dir = Path(run_dir)
        self._local = threading.local()
        self._counter = 0
        self._lock = threading.Lock()
        self.started = 0                      # ngspice processes started
        self.failure: Exception | None = None   # the first failed run
        self.closed = False                   # set when the pool shuts down: nothing starts after

    def _worker_dir(self) -> Path:
        d = getattr(self._local, "dir", None)
        if d is None:
            with self._lock:
                self._counter += 1
                k = self._counter
            # a new folder of its own even when another pool or process runs in the same run_dir
            self.run_dir.mkdir(parents=True, exist_ok=True)
            d = Path(tempfile.mkdtemp(prefix=f"worker{k:02d}-", dir=self.run_dir))
            self._local.dir = d
        return d

    def check(self, job: Job) -> None:
        """Raise if no run may start: the pool is stopping, closed, or an earlier run failed."""
        if tools.stopping() or self.closed:
            raise tools.Stopped(f"{job.name}: ngspice not started: the run is stopping")
        if self.failure is not None:
            raise RunError(f"{job.name}: ngspice not started, because an earlier run failed: {self.failure}")

    def run(self, job: Job) -> Result:
        self.check(job)
        try:
            return self._run(job)
        except Exception as e:
            failure = RunError(f"{job.name}: cannot use {e.filename}: {e.strerror}") if isinstance(e, OSError) else e
            with self._lock:
                if self.failure is None and not (tools.stopping() or self.closed):
                    self.failure = failure
            if failure is e:
                raise
            raise failure from None

    def _run(self, job: Job) -> Result:
        key = deck_hash(job)
        with self.cache.locked(key, lambda: self.check(job)):
            stored = self.cache.read(key)
            if stored is not None:
                return Result(job.name, key, stored[0], stored[1], cached=True)
            self.check(job)
            wd = self._worker_dir()
            for f in wd.iterdir():
                if f.is_file():
                    f.unlink()
            (wd / "deck.sp").write_text(job.deck)
            for fname, text in job.files:
                (wd / fname).write_text(text)
            with self._lock:
                self.started += 1
            self.cache.note_started(key, job.name)
            proc = tools.run("ngspice", ["-b", "deck.sp"], cwd=wd, log=wd / "ngspice.log",
                             extra_env={"OMP_NUM_THREADS": "1"})
            log_text = proc.stdout + proc.stderr
            if proc.returncode != 0:
                tail = "\n".join(log_text.strip().splitlines()[-15:])
                raise RunError(f"{job.name}: ngspice exited {proc.returncode} (log: {wd / 'ngspice.log'})\n{tail}")
            values = parse_results(log_text, job.expect, job.name)
            self.cache.write(key, job.deck, values, log_text)
            return Result(job.name, key, values, log_text, cached=False)


class JobPool:
    """The one pool of ngspice jobs. `workers` threads, each running one single-threaded ngspice.

    Pass `executor` (any concurrent.futures.Executor) to hand the runs to another engine.
    Leaving the `with` block on an error cancels the queued runs; on Ctrl-C or SIGTERM (an
    exception that is not an Exception) it does not wait for the runs in flight either: the
    caller ends them with tools.stop_all()."""

    def __init__(self, cache_dir: str | Path, run_dir: str | Path | None = None, workers: int | None = None,
                 executor: cf.Executor | None = None):
        self.cache = Cache(cache_dir)
        self.cache_dir = self.cache.root
        self.run_dir = Path(run_dir) if run_dir else self.cache_dir.parent / "run"
        self.workers = workers or default_workers()
        self.runner = NgspiceRunner(self.cache, self.run_dir)
        self._own = executor is None
        self.executor = executor or cf.ThreadPoolExecutor(max_workers=self.workers, thread_name_prefix="ngspice",
                                                          initializer=tools.quiet_worker_thread)

    def submit(self, job: Job) -> cf.Future:
        return self.executor.submit(self.runner.run, job)

    def map(self, jobs: list[Job]) -> list[Result]:
        """Run jobs concurrently; results in the order given. The first failure raises RunError."""
        futures = [self.submit(j) for j in jobs]
        return [f.result() for f in futures]

    def run(self, job: Job) -> Result:
        return self.submit(job).result()

    @property
    def started(self) -> int:
        return self.runner.started

    def close(self, wait: bool = True) -> None:
        """Shut the pool: queued runs are cancelled and none starts; wait for the runs in flight if `wait`."""
        self.runner.closed = True
        if self._own:
            self.executor.shutdown(wait=wait, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, exc_type, exc, tb):
        self.close(wait=exc_type is None or issubclass(exc_type, Exception))
