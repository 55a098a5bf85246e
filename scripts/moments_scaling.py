#!/usr/bin/env python3
"""Time of m1 and m2 on a 1 mm, 22 nm line cut into 10^4 to 10^6 pi sections."""
import time

from jiffywire.moments import Ladder, ladder_moments
from jiffywire.parasitics import per_unit_length
from jiffywire.technology import technology


def line(sections, length=1e-3):
    wire = per_unit_length(technology(22), length)
    step = length / sections
    r, l, c = wire.resistance * step, wire.inductance * step, wire.capacitance * step
    caps = [0.5 * c] + [c] * (sections - 1) + [0.5 * c]
    return Ladder([0] + list(range(sections)), [0.0] + [r] * sections,
                  [0.0] + [l] * sections, caps, {})


def main():
    print(f"{'sections':>10} {'seconds':>9} {'ns per section':>15} {'m1 end s':>12} {'m2 end s^2':>12}")
    for sections in (10_000, 100_000, 1_000_000):
        ladder = line(sections)
        start = time.perf_counter()
        m1, m2, _, _ = ladder_moments(ladder)
        seconds = time.perf_counter() - start
        print(f"{sections:>10} {seconds:>9.3f} {1e9 * seconds / sections:>15.1f} "
              f"{m1[-1]:>12.5e} {m2[-1]:>12.5e}")


if __name__ == "__main__":
    main()
