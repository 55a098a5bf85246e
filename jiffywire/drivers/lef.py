import math
from pathlib import Path


class LefError(ValueError):
    pass


def _macro(lef_path, cell):
    """(line number, words) of every line of MACRO <cell> up to its END,
    read as a stream."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise LefError(f"{lef_path}: no such LEF")
    lines, start = [], None
    with open(lef_path, encoding="utf-8", errors="replace") as stream:
        for number, text in enumerate(stream, 1):
            words = text.split("#", 1)[0].split()
            if start is None:
                if words == ["MACRO", cell]:
                    start = number
                continue
            if words == ["END", cell]:
                return lines
            if words[:1] == ["MACRO"]:
                break
            lines.append((number, words))
    if start is None:
        raise LefError(f"{lef_path}: no MACRO {cell}")
    raise LefError(f"{lef_path} line {start}: MACRO {cell} has no END {cell}")


def _size_number(lef_path, number, cell, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise LefError(f"{lef_path} line {number}: MACRO {cell}: SIZE {text!r} is not a positive number")
    return value


def cell_size(lef_path, cell):
    """(width, height) in um from the macro's `SIZE w BY h ;`. The area
    written for the cell is width times height."""
    sizes = []
    for number, words in _macro(lef_path, cell):
        if words[:1] != ["SIZE"]:
            continue
        if len(words) != 5 or words[2] != "BY" or words[4] != ";":
            raise LefError(f"{lef_path} line {number}: MACRO {cell}: SIZE line "
                           f"{' '.join(words)!r} is not 'SIZE w BY h ;'")
        sizes.append((_size_number(lef_path, number, cell, words[1]),
                      _size_number(lef_path, number, cell, words[3])))
    if not sizes:
        raise LefError(f"{lef_path}: MACRO {cell} has no SIZE")
    if len(sizes) > 1:
        raise LefError(f"{lef_path}: MACRO {cell} has {len(sizes)} SIZE lines")
    return sizes[0]


def pin_directions(lef_path, cell):
    """{pin: DIRECTION} for every PIN of the macro (INPUT, OUTPUT, INOUT)."""
    directions, pin = {}, None
    for number, words in _macro(lef_path, cell):
        if words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
        elif pin is not None and words == ["END", pin]:
            pin = None
        elif pin is not None and words[:1] == ["DIRECTION"]:
            if len(words) != 3 or words[2] != ";" or words[1] not in ("INPUT", "OUTPUT", "INOUT"):
                raise LefError(f"{lef_path} line {number}: PIN {pin} of {cell}: "
                               f"DIRECTION line {' '.join(words)!r} is garbled")
            if pin in directions:
                raise LefError(f"{lef_path} line {number}: PIN {pin} of {cell} has two DIRECTION lines")
            directions[pin] = words[1]
    if pin is not None:
        raise LefError(f"{lef_path}: PIN {pin} of {cell} has no END {pin}")
    return directions
