import contextlib
import os
import shutil
import signal
import subprocess
import threading
import weakref


class ProcessError(RuntimeError):
    pass


class Stopped(BaseException):
    """Raised in the main thread when SIGTERM arrives, so that the run
    takes the same clean-up path as on SIGINT."""

    def __init__(self, signal_number):
        super().__init__(signal.Signals(signal_number).name)
        self.signal_number = signal_number


def _setpriv():
    path = shutil.which("setpriv")
    if path is None:
        raise ProcessError("setpriv (util-linux) is not on PATH, so a child could outlive its run")
    return path


class Group:
    """The children of one part of a run. `stop` kills those alive and
    refuses new ones, so that an interrupted pool ends at once."""

    def __init__(self):
        # re-entrant, because the signal handler stops every group from
        # the main thread, which may hold this lock at that moment
        self._lock = threading.RLock()
        self._live = set()
        self._stopped = False
        _groups.add(self)

    def run(self, args, cwd=None, env=None, stdout=subprocess.PIPE, timeout=None):
        # setpriv sets the parent-death signal before ngspice, OpenSTA or
        # Yosys starts, so a child dies with the thread that started it
        # even when the run is ended by SIGKILL
        command = [_setpriv(), "--pdeathsig", "KILL", "--", *map(str, args)]
        with self._lock:
            if self._stopped or _stopping:
                raise ProcessError(f"{os.path.basename(str(args[0]))} not started: the run is stopping")
            process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                       stdout=stdout, stderr=subprocess.PIPE, text=True)
            self._live.add(process)
        try:
            out, err = process.communicate(timeout=timeout)
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            with self._lock:
                self._live.discard(process)
        return subprocess.CompletedProcess(args, process.returncode, out, err)

    def stop(self):
        with self._lock:
            self._stopped = True
            live = list(self._live)
        for process in live:
            process.kill()


_groups = weakref.WeakSet()
_stopping = False
_top = Group()


def run(args, cwd=None, env=None, stdout=subprocess.PIPE, timeout=None):
    """subprocess.run with stdin closed and text output, whose child is
    killed when the run ends, however it ends."""
    return _top.run(args, cwd, env, stdout, timeout)


def stop_all():
    global _stopping
    _stopping = True
    for group in list(_groups):
        group.stop()


def _stop(signal_number, frame):
    stop_all()
    if signal_number == signal.SIGINT:
        raise KeyboardInterrupt
    raise Stopped(signal_number)


@contextlib.contextmanager
def stopping_on_signals():
    """While the block runs, SIGINT and SIGTERM kill every child and
    refuse new ones, then raise in the main thread, so that the run's
    folders are cleaned up on the way out. The handlers before are put
    back after."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    before = {number: signal.signal(number, _stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


def alive(pid):
    """Whether a process of that id exists and is not a zombie."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    try:
        with open(f"/proc/{pid}/stat") as stat:
            state = stat.read().rpartition(")")[2].split()[0]
    except (FileNotFoundError, IndexError):
        return False
    return state not in ("Z", "X")
