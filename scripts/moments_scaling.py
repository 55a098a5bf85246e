#!/usr/bin/env python3
"""Time of m1 and m2 on a 1 mm, 22 nm line cut into 10^4 to 10^6 pi sections,
nominal and as linear forms in z (the statistical pass, four numbers per
quantity), with the Galerkin chain at the line end."""
import time

import numpy as np

from jiffywire import galerkin
from jiffywire.moments import Ladder, ladder_moments
from jiffywire.statistics import Variation, piece_forms
from jiffywire.technology import technology


def line(sections, per_length, length=1e-3):
    """Values per unit length (a number, or a linear form) spread over the ladder."""
    per_length = np.asarray(per_length, float)
    step = length / sections
    series = np.ones(sections + 1)
    series[0] = 0.0
    shunt = np.ones(sections + 1)
    shunt[0] = shunt[-1] = 0.5

    def spread(value, weights):
        return np.multiply.outer(weights, value * step)

    r, l, c = per_length
    parent = np.concatenate([[0], np.arange(sections)])
    return Ladder(parent, spread(r, series), spread(l, series), spread(c, shunt), {})


def main():
    tech = technology(22)
    forms = piece_forms(tech, 1e-3, Variation())
    print(f"{'sections':>10} {'nominal s':>10} {'ns/section':>11} {'forms s':>9} "
          f"{'ns/section':>11} {'m1 end s':>12} {'d00 end ps':>11} {'sigma end ps':>13}")
    for sections in (10_000, 100_000, 1_000_000):
        nominal = line(sections, forms[:, 0])
        start = time.perf_counter()
        m1, m2, _, _ = ladder_moments(nominal)
        nominal_seconds = time.perf_counter() - start

        statistical = line(sections, forms)
        start = time.perf_counter()
        m1_forms, m2_forms, _, _ = ladder_moments(statistical, product=galerkin.product)
        form_seconds = time.perf_counter() - start

        d = galerkin.chain(m1_forms[-1], m2_forms[-1])["d"]
        mean, sigma = galerkin.mean_and_sigma(d)
        print(f"{sections:>10} {nominal_seconds:>10.3f} {1e9 * nominal_seconds / sections:>11.1f} "
              f"{form_seconds:>9.3f} {1e9 * form_seconds / sections:>11.1f} {m1[-1]:>12.5e} "
              f"{mean * 1e12:>11.3f} {sigma * 1e12:>13.3f}")


if __name__ == "__main__":
    main()
