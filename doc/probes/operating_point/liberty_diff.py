"""How far the delay and transition tables of two characterisations of the
same cells and corners lie apart, as a share of the 5% or 2 ps bound, and
the pin capacitances in parts of their value. Used to measure the shunt of
the characteriser's decks: build/lib copied aside before the template
change, characterised again after it, then

    python3 doc/probes/operating_point/liberty_diff.py BEFORE/lib build/lib
"""
import re
import sys
from pathlib import Path

_TABLE = re.compile(r'cell\s*\(\s*"?(\w+)"?\s*\)|related_pin\s*:\s*"?(\w+)"?|'
                    r'(cell_rise|cell_fall|rise_transition|fall_transition)\s*\([^)]*\)\s*\{(.*?)\}',
                    re.S)
_NUMBER = re.compile(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?")
_CAPACITANCE = re.compile(r"^\s*(capacitance|rise_capacitance|fall_capacitance)\s*:\s*(\S+);", re.M)


def tables(text):
    found, cell, pin = {}, None, None
    for match in _TABLE.finditer(text):
        if match.group(1):
            cell, pin = match.group(1), None
        elif match.group(2):
            pin = match.group(2)
        else:
            values = re.search(r"values\s*\((.*?)\)\s*;", match.group(4), re.S).group(1)
            key = (cell, pin, match.group(3))
            found.setdefault(key, []).append([float(v) for v in _NUMBER.findall(values)])
    return found


def main(before, after):
    worst_table, worst_pin, count = (0.0, None), (0.0, None), 0
    for old in sorted(Path(before).glob("*/*.lib")):
        new = Path(after) / old.parent.name / old.name
        first, second = old.read_text(), new.read_text()
        a, b = tables(first), tables(second)
        if a.keys() != b.keys():
            sys.exit(f"{old} and {new} hold other tables")
        for key in a:
            for row_a, row_b in zip(a[key], b[key]):
                for x, y in zip(row_a, row_b):
                    count += 1
                    share = abs(y - x) / max(0.05 * abs(x), 2.0)
                    if share > worst_table[0]:
                        worst_table = (share, (old.parent.name,) + key + (x, y))
        for (_, x), (_, y) in zip(_CAPACITANCE.findall(first), _CAPACITANCE.findall(second)):
            part = abs(float(y) - float(x)) / float(x)
            if part > worst_pin[0]:
                worst_pin = (part, (old.parent.name, x, y))
    print(f"{count} table values; worst change {worst_table[0]:.2e} of the bound {worst_table[1]}")
    print(f"worst pin capacitance change {worst_pin[0]:.2e} of its value {worst_pin[1]}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
