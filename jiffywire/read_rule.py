import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

# a net is wire-dominated at a corner when the wire takes at least this
# share of a sink's arrival in OpenSTA under dmp_ceff_elmore on the
# detailed RC SPEF with the project's Liberty; the pi Tcl form and the
# detailed RC SPEF time a net alike under that calculator, so the share
# chooses a form, not an accuracy
CLASS_SHARE = 0.15
DRIVER_READ = ("pi_tcl", "dmp_ceff_elmore")
WIRE_READ = ("detailed_rc", "dmp_ceff_elmore")
STRONG_WIRE_READ = ("detailed_rc", "arnoldi")
# OpenSTA keeps one delay calculator per process, so a run with more than
# one net takes this one for all, with each net in a form valid under it
DESIGN_CALCULATOR = "dmp_ceff_elmore"

RULE_FILE = "read_rule.toml"
_KEYS = ("generated", "list", "class_share", "drivers", "corners", "arnoldi_from")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    """Where `arnoldi` reads a wire-dominated net: from a share per driver
    and corner, or nowhere for a pair without one."""
    generated: str
    source: str
    drivers: tuple
    corners: tuple
    arnoldi_from: dict

    def covers(self, driver, corner):
        return driver in self.drivers and corner in self.corners

    def threshold(self, driver, corner):
        if not self.covers(driver, corner):
            raise RuleError(f"the read rule ({self.source}) holds no {driver} at {corner}; "
                            f"its list sets {', '.join(self.drivers)} at "
                            f"{', '.join(self.corners)}")
        return self.arnoldi_from.get((driver, corner))


@dataclass(frozen=True)
class Measured:
    """One net of the rule's list at one corner: its wire share and the
    worst error over the bound, 5% or 2 ps, of the detailed RC SPEF under
    each calculator, over every sink, slew, edge, min and max."""
    driver: str
    corner: str
    net: str
    share: float
    elmore: float
    arnoldi: float


def net_class(share):
    return "wire" if share >= CLASS_SHARE else "driver"


def choose(rule, driver, corner, share, has_pi=True):
    """(form, calculator) of one net at one corner, from what is known
    before any transistor run."""
    if not math.isfinite(share) or share < 0:
        raise RuleError(f"wire share {share!r} of a {driver} net at {corner} is not a share")
    return class_read(share, has_pi, rule.threshold(driver, corner))


def net_read(rule, driver, corner, share, has_pi=True):
    """The rule's read where its list sets the driver at the corner, and
    elsewhere the read of the net's class, with arnoldi never chosen."""
    if rule.covers(driver, corner):
        return choose(rule, driver, corner, share, has_pi)
    return class_read(share, has_pi)


def class_read(share, has_pi=True, threshold=None):
    """The read of a net's class, with arnoldi from `threshold` where one
    is set."""
    if net_class(share) == "driver":
        return DRIVER_READ if has_pi else WIRE_READ
    if threshold is not None and share >= threshold:
        return STRONG_WIRE_READ
    return WIRE_READ


def design_reads(reads):
    """One calculator for an OpenSTA run of several nets, and each net's
    form under it. A lone net keeps its own read; more than one are timed
    under DESIGN_CALCULATOR, under which both forms are valid, so each net
    keeps its form (an arnoldi net its detailed RC SPEF)."""
    if not reads:
        raise RuleError("no net to time")
    forms = {net: form for net, (form, _) in reads.items()}
    if len(reads) == 1:
        return next(iter(reads.values()))[1], forms
    return DESIGN_CALCULATOR, forms


def set_rule(measured):
    """{(driver, corner): least share read under arnoldi, or None}. Per
    driver and corner, the wire-dominated nets of the rule's list are read
    under dmp_ceff_elmore below a threshold and under arnoldi from it. The
    threshold is a net's share where every net from it up holds arnoldi
    within its bound; of those, and of none, the choice with the fewest
    nets past the bound and then the least worst error wins, and a tie goes
    to dmp_ceff_elmore."""
    groups = {}
    for item in measured:
        for value in (item.share, item.elmore, item.arnoldi):
            if not math.isfinite(value) or value < 0:
                raise RuleError(f"{item.net} at {item.corner}: measured value {value!r}")
        groups.setdefault((item.driver, item.corner), []).append(item)
    rule = {}
    for key, items in groups.items():
        wire = sorted((i for i in items if net_class(i.share) == "wire"), key=lambda i: i.share)
        best, best_score = None, _score([i.elmore for i in wire])
        for start, item in enumerate(wire):
            above = wire[start:]
            if any(i.arnoldi > 1 for i in above):
                continue
            score = _score([i.elmore for i in wire[:start]] + [i.arnoldi for i in above])
            if score < best_score:
                best, best_score = item.share, score
        rule[key] = best
    return rule


def _score(errors):
    return (sum(error > 1 for error in errors), max(errors, default=0.0))


def rule_text(rule, source, generated):
    drivers = sorted({driver for driver, _ in rule})
    corners = list(dict.fromkeys(corner for _, corner in rule))
    missing = [f"{d} at {c}" for d in drivers for c in corners if (d, c) not in rule]
    if missing:
        raise RuleError("the rule's list leaves out " + ", ".join(missing))
    lines = [f"# {generated}; written by jiffywire.read_rule.rule_text, not by hand",
             f'generated = "{generated}"', f'list = "{source}"', f"class_share = {CLASS_SHARE}",
             "drivers = [" + ", ".join(f'"{d}"' for d in drivers) + "]",
             "corners = [" + ", ".join(f'"{c}"' for c in corners) + "]", ""]
    for driver in drivers:
        lines.append(f"[arnoldi_from.{driver}]")
        # rounded down, so that the net that set a threshold stays above it
        lines += [f"{corner} = {math.floor(rule[driver, corner] * 1e4) / 1e4:.4f}"
                  for corner in corners if rule[driver, corner] is not None]
        lines.append("")
    return "\n".join(lines)


def default_path():
    return resources.files("jiffywire").joinpath(RULE_FILE)


def load_rule(path=None):
    path = default_path() if path is None else Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the read rule: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not TOML: {error}") from None
    unknown = sorted(set(data) - set(_KEYS))
    missing = [key for key in _KEYS if key not in data]
    if unknown or missing:
        raise RuleError(f"{path}: " + "; ".join(
            ([f"unknown key {', '.join(unknown)}"] if unknown else [])
            + ([f"missing key {', '.join(missing)}"] if missing else [])))
    if data["class_share"] != CLASS_SHARE:
        raise RuleError(f"{path}: class_share {data['class_share']!r} is not the code's "
                        f"{CLASS_SHARE}")
    drivers, corners = tuple(data["drivers"]), tuple(data["corners"])
    if not drivers or not corners:
        raise RuleError(f"{path}: no driver or no corner")
    thresholds = {}
    for driver, row in data["arnoldi_from"].items():
        if driver not in drivers:
            raise RuleError(f"{path}: arnoldi_from names {driver}, which is not among its drivers")
        for corner, share in row.items():
            if corner not in corners:
                raise RuleError(f"{path}: arnoldi_from.{driver} names {corner}, which is not "
                                "among its corners")
            if (isinstance(share, bool) or not isinstance(share, (int, float))
                    or not CLASS_SHARE <= share <= 1):
                raise RuleError(f"{path}: arnoldi_from.{driver}.{corner} = {share!r} is not a "
                                f"share from {CLASS_SHARE} to 1")
            thresholds[driver, corner] = float(share)
    return Rule(data["generated"], data["list"], drivers, corners, thresholds)
