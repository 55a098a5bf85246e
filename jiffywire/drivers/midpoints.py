from dataclasses import dataclass

from jiffywire.drivers import characterise as ch
from jiffywire.drivers.table import bilinear, midpoints

# the arcs bound: within 5% or 2 ps of ngspice, whichever is larger
BOUND_PCT = 5.0
BOUND_PS = 2.0


@dataclass(frozen=True)
class Midpoint:
    corner: str
    cell: str
    pin: str
    input_edge: str
    kind: str
    slew_ps: float
    load_ff: float
    quantity: str
    table_ps: float
    spice_ps: float

    @property
    def error_ps(self):
        return self.table_ps - self.spice_ps

    @property
    def error_pct(self):
        return 100.0 * self.error_ps / abs(self.spice_ps)

    @property
    def bound_share(self):
        return bound_share(self.error_ps, self.spice_ps)

    @property
    def misses(self):
        return misses(self.table_ps, self.spice_ps)


def misses(table_ps, spice_ps):
    return abs(table_ps - spice_ps) > max(BOUND_PCT / 100 * abs(spice_ps), BOUND_PS)


def midpoint_points(grid):
    """(kind, slew, load) between grid points: the centre of every grid
    interval, and the midpoint along each axis on the other axis's points."""
    slews, loads = grid.slews_ps, grid.loads_ff
    points = [("centre", s, c) for s in midpoints(slews) for c in midpoints(loads)]
    points += [("slew", s, c) for s in midpoints(slews) for c in loads]
    points += [("load", s, c) for s in slews for c in midpoints(loads)]
    return points


def study(kit, corners, results, build="build", progress=print):
    """Each table's bilinear value against a direct ngspice run at every
    midpoint; returns every Midpoint, two per run."""
    jobs = []
    for corner in corners:
        for result in results[corner.name]:
            for arc in result.arcs:
                for edge in ("rise", "fall"):
                    for kind, slew, load in midpoint_points(result.cell.grid):
                        deck = ch.transient_deck(result.cell, corner, kit, arc, edge, slew, load)
                        jobs.append((corner, result, arc, edge, kind, slew, load, deck))
    values = ch.run_batched([job[-1] for job in jobs], build, ch.spiceinit(kit), progress, "midpoints")
    found = []
    for (corner, result, arc, edge, kind, slew, load, deck), value in zip(jobs, values):
        delay, transition, _, _ = ch.read_transient(deck, value, corner, edge, arc.output_edge(edge))
        tables = result.tables[(arc, edge)]
        grid = result.cell.grid
        for quantity, table, spice in (("delay", tables.delay_ps, delay),
                                       ("transition", tables.transition_ps, transition)):
            found.append(Midpoint(corner.name, result.cell.name, arc.pin, edge, kind, slew, load, quantity,
                                  bilinear(grid.slews_ps, grid.loads_ff, table, slew, load), spice))
    return found


def added_points(found):
    """Points that the rule adds per cell: the slew or load midpoint of every
    missed point along one axis, and for a missed centre whose axis
    midpoints all pass, both of its coordinates."""
    added = {}
    missed = [point for point in found if point.misses]
    axis_missed = {(p.cell, p.kind, p.slew_ps if p.kind == "slew" else p.load_ff) for p in missed
                   if p.kind != "centre"}
    for point in missed:
        slews, loads = added.setdefault(point.cell, (set(), set()))
        if point.kind == "slew":
            slews.add(point.slew_ps)
        elif point.kind == "load":
            loads.add(point.load_ff)
        elif ((point.cell, "slew", point.slew_ps) not in axis_missed
              and (point.cell, "load", point.load_ff) not in axis_missed):
            slews.add(point.slew_ps)
            loads.add(point.load_ff)
    return {cell: (sorted(slews), sorted(loads)) for cell, (slews, loads) in added.items()}


def bound_share(error_ps, spice_ps):
    """An error as a share of its bound; past 1 is a miss."""
    return abs(error_ps) / max(BOUND_PCT / 100 * abs(spice_ps), BOUND_PS)


def report(found):
    """Per cell and kind of midpoint, the count of figures (a delay and a
    transition per run) and of misses, and the figure nearest its bound,
    then every miss."""
    lines = [f"{'cell':<22} {'kind':<7} {'figures':>7} {'misses':>6} {'worst':>6} {'error %':>8} "
             f"{'error ps':>9}  nearest its bound"]
    for cell in sorted({point.cell for point in found}):
        for kind in ("centre", "slew", "load"):
            chosen = [p for p in found if p.cell == cell and p.kind == kind]
            if not chosen:
                continue
            worst = max(chosen, key=lambda p: (p.bound_share, p.corner, p.pin, p.slew_ps, p.load_ff))
            lines.append(f"{cell:<22} {kind:<7} {len(chosen):>7} {sum(p.misses for p in chosen):>6} "
                         f"{worst.bound_share:>6.2f} {worst.error_pct:>+8.2f} {worst.error_ps:>+9.2f}  "
                         f"{worst.corner} {worst.pin} input {worst.input_edge} {worst.quantity} "
                         f"at {worst.slew_ps:g} ps, {worst.load_ff:g} fF")
    misses_found = [p for p in found if p.misses]
    if misses_found:
        lines += ["", "misses (table against ngspice):"]
        for p in misses_found:
            lines.append(f"  {p.corner} {p.cell} {p.pin} input {p.input_edge} {p.quantity} at "
                         f"{p.slew_ps:g} ps, {p.load_ff:g} fF ({p.kind}): {p.table_ps:.3f} against "
                         f"{p.spice_ps:.3f} ps, {p.error_pct:+.2f}% ({p.error_ps:+.3f} ps)")
    return lines
