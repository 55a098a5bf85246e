import csv
import statistics
from pathlib import Path

from jiffywire.drivers.midpoints import bound_share
from jiffywire.json_file import read_json


class ReportError(ValueError):
    pass


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no signoff report {path}")
    return read_json(path, ReportError)


def arc_errors(report):
    """(cell, corner, item, table_ps, ngspice_ps, error_ps, error_pct) of
    every delay and slew that signoff simulated again."""
    checks = report.get("checks", {})
    if "arcs" not in checks:
        raise ReportError("signoff report has no arcs check")
    found = []
    for item in checks["arcs"].get("items", []):
        if "table_ps" not in item:
            continue
        cell, corner = item["name"].split("/")[:2]
        table = item["table_ps"]
        values = item.get("ngspice_ps") or []
        if not values:
            raise ReportError(f"arcs item {item['name']} has a table value and no ngspice value")
        # a default arc gives the range over its side states: signoff holds its
        # delay to the slowest and takes its slew from any state, so the slew
        # is read against the nearest; any other arc gives one value twice
        if "/slew/" in item["name"]:
            spice = min(values, key=lambda value: abs(table - value))
        else:
            spice = max(values)
        error = table - spice
        found.append((cell, corner, item["name"], table, spice, error, 100 * error / abs(spice)))
    return found


def kit_medians(folder, corner):
    """Median of |own / kit - 1| in % per cell, over the table entries that
    signoff compared with the kit at one corner."""
    path = Path(folder) / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise ReportError(f"no kit comparison {path}")
    errors = {}
    with path.open() as stream:
        for row in csv.DictReader(stream):
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            errors.setdefault(row["cell"], []).append(100 * abs(own / kit - 1))
    return {cell: statistics.median(values) for cell, values in errors.items()}


def drivers_report(name, build="build", header=()):
    """Per cell and corner: the worst delay or slew error of the arcs that
    signoff ran again, and the median against the kit where it has tables."""
    folder = Path(build) / "signoff" / name
    if not (folder / "report.json").is_file():
        raise ReportError(f"no signoff report {folder / 'report.json'}: it is written by "
                          f"'signoff run signoff/{name}.toml', after 'jiffy-wire characterise "
                          f"--configuration signoff/{name}.toml' has built the libraries")
    report = _load(folder / "report.json")
    errors = arc_errors(report)
    if not errors:
        raise ReportError(f"{folder}: signoff compared no delay or slew")
    compared = [item["name"].split("/")[0]
                for item in report["checks"].get("reference", {}).get("items", [])]
    medians = {corner: kit_medians(folder, corner) for corner in compared}

    lines = list(header)
    lines += [f"signoff {name}: {report.get('verdict', 'no verdict')}", "",
              "worst: the point nearest its bound (5% or 2 ps), as a share of that bound", "",
              f"{'cell':<22} {'corner':<15} {'points':>6} {'worst':>6} {'error %':>8} {'error ps':>9} "
              f"{'kit median %':>13}"]
    cells = sorted({error[0] for error in errors})
    corners = list(dict.fromkeys(error[1] for error in errors))
    for cell in cells:
        for corner in corners:
            chosen = [error for error in errors if error[0] == cell and error[1] == corner]
            if not chosen:
                continue
            worst = max(chosen, key=lambda error: (bound_share(error[5], error[4]), error[2]))
            median = medians.get(corner, {}).get(cell)
            kit = f"{median:>13.2f}" if median is not None else f"{'no kit tables':>13}"
            lines.append(f"{cell:<22} {corner:<15} {len(chosen):>6} {bound_share(worst[5], worst[4]):>6.2f} "
                         f"{worst[6]:>+8.2f} {worst[5]:>+9.2f} {kit}")
    worst = max(errors, key=lambda error: (bound_share(error[5], error[4]), error[2]))
    lines += ["", f"nearest its bound: {worst[2]}, table {worst[3]:.4g} ps against ngspice {worst[4]:.4g} ps "
                  f"({worst[6]:+.2f}%, {worst[5]:+.3f} ps, {bound_share(worst[5], worst[4]):.2f} of the bound)"]
    for item in report["checks"].get("reference", {}).get("items", []):
        lines.append(f"kit median {item['name']}: {item['text']}")
    return lines
