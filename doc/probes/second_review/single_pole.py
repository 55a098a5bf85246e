import re
import sys

import numpy as np
from scipy.optimize import brentq

RC = 100e-12
TAU = 0.5 * RC
RAMPS = [1e-15, 20e-12, 80e-12, 320e-12]
LOG = "../../../build/probes/rc_line_ramp.log"


def pole_ramp(t, rise):
    if t <= rise:
        return (t - TAU * (1 - np.exp(-t / TAU))) / rise
    return 1 - TAU / rise * (np.exp(-(t - rise) / TAU) - np.exp(-t / TAU))


# open-ended distributed line, far end, eigenmode series
def line_step_integral(t, terms=400):
    n = np.arange(terms)
    rate = (2 * n + 1) ** 2 * np.pi ** 2 / (4 * RC)
    weight = 4 / np.pi * (-1) ** n / (2 * n + 1)
    return t - np.sum(weight * (1 - np.exp(-rate * t)) / rate)


def line_ramp(t, rise):
    return (line_step_integral(t) - line_step_integral(max(t - rise, 0.0))) / rise


def delay(response, rise):
    crossing = brentq(lambda t: response(t, rise) - 0.5, 1e-18, rise + 20 * RC, xtol=1e-18)
    return crossing - rise / 2


with open(LOG) as log:
    measured = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^ideal(\d+)\s*=\s*(\S+)", log.read(), re.M)}

print(f"{'Tr ps':>6} {'ladder ps':>10} {'series ps':>10} {'pole ps':>8} {'pole err %':>10} {'ladder/RC':>9}")
for rise in RAMPS:
    key = int(round(rise * 1e12))
    ladder = measured[key]
    series = delay(line_ramp, rise)
    pole = delay(pole_ramp, rise)
    error = 100 * (pole - ladder) / ladder
    print(f"{rise*1e12:6.0f} {ladder*1e12:10.3f} {series*1e12:10.3f} {pole*1e12:8.3f} {error:10.2f} {ladder/RC:9.4f}")
