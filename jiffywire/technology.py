from dataclasses import dataclass, replace


class TechnologyError(ValueError):
    pass


@dataclass(frozen=True)
class Technology:
    """Global wire geometry of one technology node, lengths in metres."""

    node_nm: int
    width: float
    thickness: float
    dielectric_height: float
    spacing: float
    resistivity: float
    permittivity_range: tuple
    permittivity: float
    equation_10: str
    coupling: bool = True
    mutual: bool = True

    @property
    def name(self):
        return f"{self.node_nm}nm"

    @property
    def height_exponent(self):
        """Exponent of H/(H + 8.961S) in equation (10) under this reading."""
        return EQUATION_10_READINGS[self.equation_10]


# Table 1 of the paper: width, thickness, dielectric height in nm,
# resistivity in micro-ohm cm, relative permittivity range
_TABLE_1 = {
    45: (67.5, 162.0, 148.5, 3.10, (2.6, 2.9)),
    32: (48.0, 120.0, 110.4, 3.52, (2.4, 2.8)),
    22: (33.0, 85.8, 79.2, 4.20, (2.1, 2.5)),
}

NODES = tuple(sorted(_TABLE_1))

# exponent of H/(H + 8.961S) in the fringe term of equation (10); the paper
# prints 0.25724, which misses its own Table 2 drop without coupling by about
# 3 points and makes C 16 to 17% high, while 0.7571 meets it
EQUATION_10_READINGS = {"table2": 0.7571, "printed": 0.25724}


def technology(node_nm, permittivity="mid", equation_10="table2"):
    """Nominal geometry with spacing equal to width, the permittivity taken
    at the low end, the midpoint or the high end of the range, and a named
    reading of equation (10)."""
    # a node is named exactly, as 45 or "45", never cut down from 45.9
    exact = (isinstance(node_nm, int) and not isinstance(node_nm, bool)) or (
        isinstance(node_nm, str) and node_nm.isascii() and node_nm.isdigit()
        and node_nm == str(int(node_nm)))
    if not exact or int(node_nm) not in _TABLE_1:
        raise TechnologyError(
            f"unknown technology {node_nm!r}: known nodes are "
            + ", ".join(f"{n} nm" for n in NODES))
    width, thickness, height, resistivity, span = _TABLE_1[int(node_nm)]

    choices = {"low": span[0], "mid": 0.5 * (span[0] + span[1]), "high": span[1]}
    if permittivity not in choices:
        raise TechnologyError(f"unknown permittivity reading {permittivity!r}")
    if equation_10 not in EQUATION_10_READINGS:
        raise TechnologyError(f"unknown reading of equation (10) {equation_10!r}: known are "
                              + ", ".join(EQUATION_10_READINGS))

    return Technology(
        node_nm=int(node_nm),
        width=width * 1e-9,
        thickness=thickness * 1e-9,
        dielectric_height=height * 1e-9,
        spacing=width * 1e-9,
        resistivity=resistivity * 1e-8,
        permittivity_range=span,
        permittivity=choices[permittivity],
        equation_10=equation_10,
    )


def without_neighbours(tech, coupling=False, mutual=False):
    """The columns of Table 2: the same wire with its two neighbours'
    coupling capacitance or mutual inductance left out of equation (13)."""
    return replace(tech, coupling=coupling, mutual=mutual)


def with_width(tech, width):
    """A wider or narrower wire whose edge spacing to its neighbours stays
    nominal, so the pitch changes with the width."""
    return replace(tech, width=width)
