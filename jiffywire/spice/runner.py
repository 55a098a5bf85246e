import hashlib
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from jiffywire.json_file import read_json
from jiffywire.spice import measure

SPICEINIT = "set num_threads=1\n"
RUN_LIMIT = 50000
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
    result = subprocess.run([ngspice_path(), "-v"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=_environment(Path.cwd()))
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


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def get(self, key):
        path = self.folder / f"{key}.json"
        if not path.is_file():
            return None
        return read_json(path, SpiceError)

    def put(self, key, values):
        self.folder.mkdir(parents=True, exist_ok=True)
        temporary = self.folder / f"{key}.json.{os.getpid()}"
        temporary.write_text(json.dumps(values, indent=1, sort_keys=True))
        temporary.replace(self.folder / f"{key}.json")


def run_in_folder(deck, run_folder, spiceinit=None):
    """Runs one deck with HOME in the run folder and returns its parsed
    values. Any ngspice error, failed measure or missing value raises."""
    spiceinit = SPICEINIT if spiceinit is None else spiceinit
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(spiceinit)
    deck_path = run_folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)
    log_path = run_folder / f"{deck.name}.log"

    result = subprocess.run([ngspice_path(), "-b", deck_path.name], cwd=run_folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=_environment(run_folder))
    output = result.stdout + "\n" + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"deck {deck.name}: ngspice exited {result.returncode} (log {log_path})")
    try:
        return measure.parse(deck, output)
    except measure.MeasureError as error:
        raise SpiceError(f"deck {deck.name}: {error} (log {log_path})") from None


_worker_folder = None


def _start_worker(pool_folder, counter):
    global _worker_folder
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _worker_folder = Path(pool_folder) / f"worker{number}"


def _run_job(deck, spiceinit):
    return run_in_folder(deck, _worker_folder, spiceinit)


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
        # benches run side by side in one checkout, so each pool takes a
        # folder of its own and its workers number within it
        base = Path(build) / "runs"
        base.mkdir(parents=True, exist_ok=True)
        pool_folder = Path(tempfile.mkdtemp(prefix=f"pool{os.getpid()}-", dir=base))
        context = multiprocessing.get_context("fork")
        counter = context.Value("i", 0)
        with ProcessPoolExecutor(max_workers=worker_count(len(missing)), mp_context=context,
                                 initializer=_start_worker, initargs=(pool_folder, counter)) as pool:
            futures = {i: pool.submit(_run_job, decks[i], spiceinit) for i in missing}
            for i, future in futures.items():
                results[i] = future.result()
                cache.put(keys[i], results[i])

        # a failed pool keeps its folders and logs for reading
        shutil.rmtree(pool_folder)
    return results, len(missing)
