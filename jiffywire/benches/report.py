import os
import subprocess
import time
from pathlib import Path


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def wall_time(started):
    """The report line that .ci/run prints for each bench."""
    return (f"wall time {time.monotonic() - started:.1f} s on "
            f"{len(os.sched_getaffinity(0))} cores")


def worst(results, figure):
    """(largest |figure|, its result); None for an empty list. The first
    met wins a tie."""
    best = None
    for result in results:
        value = abs(getattr(result, figure))
        if best is None or value > best[0]:
            best = (value, result)
    return best


def ps(value, form=".3f"):
    return "-" if value is None else f"{value * 1e12:{form}}"


def write(build, name, report, pending=None, log=None):
    """build/reports/NAME.txt, and NAME.pending with the rows that the bench
    suggests for signoff/pending; the report goes to the log as well."""
    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{name}.txt").write_text("\n".join(report) + "\n")
    if pending is not None:
        (reports / f"{name}.pending").write_text("".join(f"{line}\n" for line in pending))
    if log is not None:
        print("\n".join(report), file=log)


def print_figures(values, out):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}",
              file=out)
