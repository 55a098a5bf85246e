# Closed-form Galerkin steps of "A statistical RCL interconnect delay model
# taking account of process variations" (Chinese Physics B, 2011), sections
# 3.2 and 4, equations (17) to (32). A linear form X0 + sum Xj zj is an array
# whose last axis holds (X0, X1, X2, X3) for z = (zW, zT, zH). The readings
# that depart from the printed equations are derived in doc/model.rst.
import numpy as np

from jiffywire.delay import FIT_DECAY, FIT_EXP, FIT_ZETA


def _split(form):
    form = np.asarray(form, float)
    return form[..., 0], form[..., 1:]


def _join(constant, slopes):
    return np.concatenate([np.asarray(constant)[..., None], slopes], axis=-1)


def _dot(a, b):
    return np.sum(a * b, axis=-1)


# equations (17) to (19)
def product(first, second):
    a0, a = _split(first)
    b0, b = _split(second)
    return _join(a0 * b0 + _dot(a, b), a0[..., None] * b + b0[..., None] * a)


# equation (24), with j from 1: M2 = m1 m1
def square(m1):
    m10, m1j = _split(m1)
    return _join(m10 ** 2 + _dot(m1j, m1j), 2.0 * m10[..., None] * m1j)


def domain_ratio(k_form):
    """sqrt(sum Kj^2) / K0, the quantity that the statistical domain bounds;
    infinite where K0 <= 0."""
    k0, kj = _split(k_form)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return np.where(k0 > 0, np.sqrt(_dot(kj, kj)) / k0, np.inf)


# equation (25), the root of M1 M1 = K that tends to sqrt(K0) as the
# variation vanishes; NaN where K0^2 < sum Kj^2
def root(k_form):
    k0, kj = _split(k_form)
    with np.errstate(invalid="ignore"):
        m10 = np.sqrt(0.5 * (k0 + np.sqrt(k0 ** 2 - _dot(kj, kj))))
    return _join(m10, kj / (2.0 * m10[..., None]))


# equation (27) with the reading of equation (22): M1 zeta = -m1 / 2
def damping(m1, big_m1):
    m10, m1j = _split(m1)
    big0, bigj = _split(big_m1)
    zeta0 = 0.5 * (big0 * m10 - _dot(bigj, m1j)) / (_dot(bigj, bigj) - big0 ** 2)
    zetaj = -0.5 * m1j / big0[..., None] - bigj / big0[..., None] * zeta0[..., None]
    return _join(zeta0, zetaj)


# equation (28), M10 in the numerator: omega_n M1 = 1
def natural_frequency(big_m1):
    big0, bigj = _split(big_m1)
    omega0 = -big0 / (_dot(bigj, bigj) - big0 ** 2)
    return _join(omega0, -bigj / big0[..., None] * omega0[..., None])


# equation (29): projection of d2 = exp(-zeta / 0.85) onto (1, z)
def decay(zeta):
    zeta0, zetaj = _split(zeta)
    slopes = -zetaj / FIT_DECAY
    d20 = np.exp(-zeta0 / FIT_DECAY + 0.5 * _dot(slopes, slopes))
    return _join(d20, slopes * d20[..., None])


# equation (30), linear in d2 and zeta
def fit(d2, zeta):
    return FIT_EXP * np.asarray(d2, float) + FIT_ZETA * np.asarray(zeta, float)


# equation (32), with j from 1: d omega_n = d1
def delay(d1, omega):
    d10, d1j = _split(d1)
    omega0, omegaj = _split(omega)
    d00 = (_dot(d1j, omegaj) - d10 * omega0) / (_dot(omegaj, omegaj) - omega0 ** 2)
    return _join(d00, d1j / omega0[..., None] - omegaj / omega0[..., None] * d00[..., None])


def chain(m1, m2):
    """Every intermediate from the linear forms of m1 and m2 (equation (20))
    to the delay d (equation (31)), by name."""
    steps = {"m1": np.asarray(m1, float), "m2": np.asarray(m2, float)}
    steps["M2"] = square(steps["m1"])
    steps["K"] = steps["M2"] - steps["m2"]
    steps["M1"] = root(steps["K"])
    steps["zeta"] = damping(steps["m1"], steps["M1"])
    steps["omega_n"] = natural_frequency(steps["M1"])
    steps["d2"] = decay(steps["zeta"])
    steps["d1"] = fit(steps["d2"], steps["zeta"])
    steps["d"] = delay(steps["d1"], steps["omega_n"])
    return steps


# equations (34) and (35)
def mean_and_sigma(d):
    d00, d0j = _split(d)
    with np.errstate(over="ignore"):
        return d00, np.sqrt(_dot(d0j, d0j))
