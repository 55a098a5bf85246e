import numpy as np
from numpy.polynomial.hermite_e import hermegauss

SIGMA = 0.10
W0, T0, H0, S0 = 33.0, 85.8, 79.2, 33.0


def resistance(w, t):
    return 1.0 / (w * t)


def capacitance(w, t, h, s=S0):
    ground = 2 * w / h + 4.08 * (t / (t + 4.53411 * h)) ** 0.071 * (s / (s + 0.5355 * h)) ** 1.773
    coupling = (1.4116 * (t / s) * np.exp(-4 * s / (s + 8.014 * h))
                + 2.3704 * (w / (w + 0.3078 * s)) ** 0.25724 * (h / (h + 8.961 * s)) ** 0.25724
                * np.exp(-2 * s / (s + 6 * h)))
    return ground + 2 * coupling


def scaled(zw, zt, zh):
    return W0 * (1 + SIGMA * zw), T0 * (1 + SIGMA * zt), H0 * (1 + SIGMA * zh)


def r_norm(zw, zt, zh):
    return resistance(*scaled(zw, zt, zh)[:2]) / resistance(W0, T0)


def rc_norm(zw, zt, zh):
    w, t, h = scaled(zw, zt, zh)
    return resistance(w, t) * capacitance(w, t, h) / (resistance(W0, T0) * capacitance(W0, T0, H0))


def projection_on_zw(function, points):
    nodes, weights = hermegauss(points)
    weights = weights / weights.sum()
    zw, zt, zh = np.meshgrid(nodes, nodes, nodes, indexing="ij")
    weight = weights[:, None, None] * weights[None, :, None] * weights[None, None, :]
    return np.sum(weight * function(zw, zt, zh) * zw)


def central_difference(function):
    return (function(1.0, 0.0, 0.0) - function(-1.0, 0.0, 0.0)) / 2


# 1/(1 + 0.1 z) has a pole at z = -10, so the Gaussian mean exists only as an asymptotic
# value. The rule order is swept to show that the quadrature settles before its nodes reach it.
print("points  outer node  R proj     RC proj")
for points in (5, 9, 15, 21, 25):
    outer = hermegauss(points)[0].min()
    print(f"{points:6d}  {outer:10.3f}  {projection_on_zw(r_norm, points):.6f}  {projection_on_zw(rc_norm, points):.6f}")

points = 15
for label, function in (("R", r_norm), ("RC", rc_norm)):
    projection = projection_on_zw(function, points)
    difference = central_difference(function)
    print(f"{label:3s} projection {projection:.5f}  central difference {difference:.5f}  "
          f"ratio {projection / difference:.4f}  ({100 * (projection / difference - 1):+.2f} %)")

ground_only = 2 * W0 / H0 + 4.08 * (T0 / (T0 + 4.53411 * H0)) ** 0.071 * (S0 / (S0 + 0.5355 * H0)) ** 1.773
total = capacitance(W0, T0, H0)
print(f"nominal C/eps {total:.4f} (Cg {ground_only:.4f}, 2 Cc {total - ground_only:.4f}), "
      f"C central difference on z_W {central_difference(lambda a, b, c: capacitance(*scaled(a, b, c)) / total):+.5f}")
