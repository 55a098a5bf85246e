import contextlib
import fcntl
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from jiffywire.processes import alive


class FolderError(OSError):
    pass


def _reason(error):
    return error.strerror or type(error).__name__


def writable(path):
    """Makes the folder where it is missing and writes and removes a file
    in it, which holds for root without the capabilities that bypass the
    mode bits as well; raises FolderError naming the folder."""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except FileExistsError:
        raise FolderError(f"{path}: is not a folder") from None
    except OSError as error:
        raise FolderError(f"{path}: cannot be made ({_reason(error)})") from None
    if not path.is_dir():
        raise FolderError(f"{path}: is not a folder")
    reason = probe(path)
    if reason:
        raise FolderError(f"{path}: cannot be written ({reason})")
    return path


def probe(path):
    """None where a file can be made and removed in the folder, else why
    not. The mode bits alone would not do, because root ignores them."""
    try:
        handle, name = tempfile.mkstemp(prefix=".probe.", dir=path)
        os.close(handle)
        os.unlink(name)
    except OSError as error:
        return _reason(error)
    return None


def removable(path):
    """Raises FolderError unless the folder, with all that it holds, can
    be removed: its parent and every folder in it must be writable."""
    path = Path(path)
    if not path.exists() and not path.is_symlink():
        return
    writable(path.parent)
    if path.is_symlink() or not path.is_dir():
        return
    for folder, _, _ in os.walk(path, onerror=_raise_walk):
        writable(folder)


def _raise_walk(error):
    raise FolderError(f"{error.filename}: cannot be read ({_reason(error)})")


def remove(path):
    """Removes a folder and all it holds; a failure raises FolderError and
    is never ignored."""
    def failed(function, name, info):
        error = info[1]
        raise FolderError(f"{name}: cannot be removed ({_reason(error)})")

    path = Path(path)
    if path.is_symlink() or path.is_file():
        try:
            path.unlink()
        except OSError as error:
            raise FolderError(f"{path}: cannot be removed ({_reason(error)})") from None
    elif path.exists():
        shutil.rmtree(path, onerror=failed)


def remove_stale(parent, pattern, claim):
    """Removes every entry of `parent` whose name matches `pattern` (a
    regular expression with a group `pid`) and whose process no longer
    exists. Each is first renamed to `claim`, a name of this process that
    the pattern matches too, so that two runs never remove one folder
    together and a run killed while removing leaves a folder that the next
    run removes. Returns the removed names."""
    parent = Path(parent)
    if not parent.is_dir():
        return []
    removed = []
    for entry in sorted(parent.iterdir()):
        found = re.fullmatch(pattern, entry.name)
        if not found or alive(int(found.group("pid"))):
            continue
        claimed = parent / claim(entry.name)
        try:
            entry.rename(claimed)
        except FileNotFoundError:
            continue
        except OSError as error:
            raise FolderError(f"{entry}: cannot be removed ({_reason(error)})") from None
        remove(claimed)
        removed.append(entry.name)
    return removed


@contextlib.contextmanager
def lock(path, what):
    """Holds an exclusive lock on `path` while the block runs; a run that
    must wait says so on stderr first. The lock ends with the process
    however it ends, so no lock is ever left behind."""
    path = Path(path)
    writable(path.parent)
    handle = os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o644)
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"jiffy-wire: waiting for another run's {what} to end (lock {path})",
                  file=sys.stderr, flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


@contextlib.contextmanager
def locks(paths_and_whats):
    """Several locks, taken in the order of their paths so that two runs
    that need some of the same locks never wait on each other."""
    chosen = {str(path): (path, what) for path, what in paths_and_whats}
    with contextlib.ExitStack() as stack:
        for key in sorted(chosen):
            stack.enter_context(lock(*chosen[key]))
        yield


def lock_path(build, kind, name):
    return Path(build) / "locks" / f"{kind}.{name}.lock"
