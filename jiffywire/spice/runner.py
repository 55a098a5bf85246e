import hashlib
import json
import os
import re
import shutil
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jiffywire import folders, processes
from jiffywire.json_file import loads
from jiffywire.spice import measure

SPICEINIT = "set num_threads=1\n"
RUN_LIMIT = 50000
POOL_NAME = r"pool(?P<pid>\d+)-.+"
_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)
_OSDI = re.compile(r"^\s*(?:pre_)?osdi\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def ngspice_version():
    result = processes.run([ngspice_path(), "-v"], env=_environment(Path.cwd()))
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError("ngspice -v printed no version line")


def system_spinit():
    prefix = Path(ngspice_path()).resolve().parent.parent
    path = prefix / "share" / "ngspice" / "scripts" / "spinit"
    if not path.is_file():
        raise SpiceError(f"ngspice's system spinit is not at {path}")
    return path


def _environment(run_folder):
    env = dict(os.environ)
    env["HOME"] = str(run_folder)
    env["OMP_NUM_THREADS"] = "1"
    env.pop("SPICE_SCRIPTS", None)
    return env


def parser_source():
    return Path(measure.__file__).read_text()


def _file_digest(path, what, owner):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{owner}: {what} {path} does not exist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def settings_digest(spiceinit=None, version=None, spinit=None):
    """SHA-256 over what every deck of a run shares: the ngspice version line,
    every init file that ngspice reads (run folder, HOME, system), the OSDI
    files they load, and the measurement parser's version number and source."""
    spiceinit = SPICEINIT if spiceinit is None else spiceinit
    version = ngspice_version() if version is None else version
    spinit = system_spinit() if spinit is None else Path(spinit)
    digest = hashlib.sha256()
    for part in (version, spiceinit, spiceinit, _file_digest(spinit, "system spinit", "ngspice set-up"),
                 str(measure.PARSER_VERSION), parser_source()):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in _OSDI.findall(spiceinit):
        digest.update(_file_digest(path, "OSDI file", "ngspice set-up").encode())
    return digest.hexdigest()


def cache_key(deck, spiceinit=None, version=None, spinit=None, settings=None):
    """SHA-256 over the deck, every file that it includes or loads, and the
    settings digest, which a caller of many decks can compute once."""
    if settings is None:
        settings = settings_digest(spiceinit, version, spinit)
    digest = hashlib.sha256()
    for part in (deck.text, settings):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in _INCLUDE.findall(deck.text):
        digest.update(_file_digest(path, "included file", f"deck {deck.name}").encode())
    for path in _OSDI.findall(deck.text):
        digest.update(_file_digest(path, "OSDI file", f"deck {deck.name}").encode())
    return digest.hexdigest()


ENTRY_FIELDS = ("key", "sha256", "values")


class _Damaged(Exception):
    pass


def canonical_text(values):
    """The JSON text that an entry's checksum covers. Keys are sorted and
    floats are written by repr, so values read back from an entry give
    exactly the text that they were written from."""
    return json.dumps(values, sort_keys=True, separators=(",", ":"))


def values_digest(values):
    return hashlib.sha256(canonical_text(values).encode()).hexdigest()


def _fields(names):
    return ("field " if len(names) == 1 else "fields ") + ", ".join(repr(name) for name in names)


def _entry_values(data, key, source):
    """The values of a whole entry. Any other entry raises _Damaged with
    the reason."""
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as failure:
        line = data.count(b"\n", 0, failure.start) + 1
        raise _Damaged(f"not UTF-8 text at line {line}") from None
    try:
        entry = loads(text, source, _Damaged)
    except _Damaged as failure:
        raise _Damaged(str(failure).removeprefix(f"{source}: ")) from None
    except RecursionError:
        raise _Damaged("nested too deeply to read") from None

    if not isinstance(entry, dict):
        raise _Damaged("not a JSON object")
    missing = [field for field in ENTRY_FIELDS if field not in entry]
    extra = sorted(field for field in entry if field not in ENTRY_FIELDS)
    if missing or extra:
        reasons = ([f"{_fields(missing)} missing"] if missing else []) + \
                  ([f"{_fields(extra)} not expected"] if extra else [])
        raise _Damaged(", ".join(reasons))
    if entry["key"] != key:
        raise _Damaged("its key is not the file's own")
    if entry["sha256"] != values_digest(entry["values"]):
        raise _Damaged("checksum does not match its values")
    return entry["values"]


class Cache:
    """Parsed values by key, one entry per file. An entry holds its own key
    and the SHA-256 of its values, and one that fails either check is
    named on stderr and read as a miss, so its deck runs again."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def get(self, key):
        path = self.folder / f"{key}.json"
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            return None
        except OSError as failure:
            raise SpiceError(f"{path}: cannot read: {failure.strerror}") from None
        try:
            return _entry_values(data, key, os.fspath(path))
        except _Damaged as damage:
            # one write per line, because other threads may report at once
            sys.stderr.write(f"jiffy-wire: cache entry {path} is damaged ({damage}); its deck runs again\n")
            return None

    def put(self, key, values):
        self.folder.mkdir(parents=True, exist_ok=True)
        entry = {"key": key, "sha256": values_digest(values), "values": values}
        # threads of one process may write the same key
        temporary = self.folder / f"{key}.json.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(json.dumps(entry, indent=1, sort_keys=True))
        temporary.replace(self.folder / f"{key}.json")


def run_in_folder(deck, run_folder, spiceinit=None, group=None):
    """Runs one deck with HOME in the run folder and returns its parsed
    values. Any ngspice error, failed measure or missing value raises."""
    spiceinit = SPICEINIT if spiceinit is None else spiceinit
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(spiceinit)
    deck_path = run_folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)
    log_path = run_folder / f"{deck.name}.log"

    run = group.run if group is not None else processes.run
    result = run([ngspice_path(), "-b", deck_path.name], cwd=run_folder, env=_environment(run_folder))
    output = result.stdout + "\n" + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"deck {deck.name}: ngspice exited {result.returncode} (log {log_path})")
    try:
        return measure.parse(deck, output)
    except measure.MeasureError as error:
        raise SpiceError(f"deck {deck.name}: {error} (log {log_path})") from None


def worker_count(jobs):
    wanted = os.environ.get("JIFFY_JOBS")
    count = int(wanted) if wanted else len(os.sched_getaffinity(0))
    return max(1, min(count, jobs))


def run_decks(decks, build="build", spiceinit=None):
    """Parsed values for every deck, from the cache where the key matches,
    else from a pool of workers with one run folder and one ngspice
    thread each. Only parsed values are cached, and never a failed run."""
    if len(decks) > RUN_LIMIT:
        raise SpiceError(f"{len(decks)} decks asked for, more than the limit of {RUN_LIMIT}")
    cache = Cache(Path(build) / "cache")
    spiceinit = SPICEINIT if spiceinit is None else spiceinit
    settings = settings_digest(spiceinit)
    keys = [cache_key(deck, settings=settings) for deck in decks]
    results = [cache.get(key) for key in keys]
    missing = [i for i, value in enumerate(results) if value is None]

    if missing:
        base = folders.writable(Path(build) / "runs")
        folders.remove_stale(base, POOL_NAME, lambda name: f"pool{os.getpid()}-stale-{name}")
        pool_folder = Path(tempfile.mkdtemp(prefix=f"pool{os.getpid()}-", dir=base))
        _run_pool(decks, missing, keys, results, cache, pool_folder, spiceinit)
        folders.remove(pool_folder)
    return results, len(missing)


def _run_pool(decks, missing, keys, results, cache, pool_folder, spiceinit):
    # ngspice runs in a child of its own, so threads are enough, and each
    # takes a run folder of its own
    group = processes.Group()
    worker_folders = {}
    numbering = threading.Lock()

    def job(index):
        with numbering:
            thread = threading.get_ident()
            if thread not in worker_folders:
                worker_folders[thread] = pool_folder / f"worker{len(worker_folders) + 1}"
            folder = worker_folders[thread]
        return run_in_folder(decks[index], folder, spiceinit, group)

    pool = ThreadPoolExecutor(max_workers=worker_count(len(missing)))
    try:
        futures = {i: pool.submit(job, i) for i in missing}
        for i, future in futures.items():
            results[i] = future.result()
            cache.put(keys[i], results[i])
    except BaseException as error:
        group.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        # a failed pool keeps its folders and logs for reading, until a
        # later run finds its process gone; an interrupted one does not
        if not isinstance(error, Exception):
            folders.remove(pool_folder)
        raise
    pool.shutdown()
