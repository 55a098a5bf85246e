import math
import os
import threading
from pathlib import Path

from jiffywire.drivers import characterise, liberty_header, logic
from jiffywire.writers.netlist import quoted

# units the tables are written in; the kit header must name the same
TIME_UNIT = "1ps"
CAPACITIVE_LOAD_UNIT = (1.0, "ff")


class LibertyError(ValueError):
    pass


def _number(value):
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table(name, template, grid, rows, where):
    if len(rows) != len(grid.slews_ps) or any(len(row) != len(grid.loads_ff) for row in rows):
        raise LibertyError(f"{where} {name}: table is not {len(grid.slews_ps)} by {len(grid.loads_ff)}")
    for row in rows:
        for value in row:
            if not math.isfinite(value):
                raise LibertyError(f"{where} {name}: value {value} is not finite")
    lines = [f"        {name} ({template}) {{",
             f"          index_1 ({_index(grid.slews_ps)});",
             f"          index_2 ({_index(grid.loads_ff)});",
             "          values ( \\"]
    body = [f'            "{", ".join(_number(v) for v in row)}"' for row in rows]
    lines += [",\\\n".join(body) + " \\", "          );", "        }"]
    return lines


def shared_header(cells):
    """The kit header that every cell's own flavour agrees on, for units and
    thresholds; cells from headers that differ stop the writer."""
    first = cells[0].header
    for cell in cells[1:]:
        differ = liberty_header.compare_headers(first, cell.header)
        if differ:
            raise LibertyError(f"{cell.name}: kit header {cell.header.name} differs from "
                               f"{first.name} in {', '.join(differ)}")
    if first.time_unit != TIME_UNIT:
        raise LibertyError(f"{first.name}: time_unit {first.time_unit}, tables are written in {TIME_UNIT}")
    if tuple(first.capacitive_load_unit) != CAPACITIVE_LOAD_UNIT:
        raise LibertyError(f"{first.name}: capacitive_load_unit {first.capacitive_load_unit}, "
                           "tables are written in fF")
    try:
        characterise.energy_unit_fj(first)
        characterise.unit_value(first.leakage_power_unit, "W")
    except characterise.CharacteriseError as error:
        raise LibertyError(f"{first.name}: {error}") from None
    return first


def _string(value, what):
    return quoted(value, what, LibertyError, "a Liberty string")


def _grid_key(grid):
    """The grid's two indices as written, so that grids that are written
    alike share a template."""
    return _index(grid.slews_ps), _index(grid.loads_ff)


def template_names(cells):
    """{(index_1, index_2): name}, one lu_table_template per distinct grid,
    named as the kit names delay_template_7x7_x1: the grid's size, then a
    number that tells apart the grids of one size, counted in the order of
    the cells."""
    names, sizes = {}, {}
    for cell in cells:
        key = _grid_key(cell.grid)
        if key in names:
            continue
        size = f"{len(cell.grid.slews_ps)}x{len(cell.grid.loads_ff)}"
        sizes[size] = sizes.get(size, 0) + 1
        names[key] = f"delay_template_{size}_{sizes[size]}"
    return names


def power_template_name(name):
    """The power_lut_template on the grid of a delay template."""
    return "power_template" + name.removeprefix("delay_template")


def write_library(path, library_name, corner, results, comment, revision):
    """One Liberty for one corner holding every characterised cell.
    `comment` (what wrote it) and `revision` (the commit) go into the
    library's own comment and revision attributes."""
    cells = [result.cell for result in results]
    header = shared_header(cells)
    comment, revision = _string(comment, "comment"), _string(revision, "revision")
    templates = template_names(cells)
    vdd = corner.vdd
    condition = f"PVT_{corner.name.upper()}"
    lines = [f"library ({library_name}) {{",
             f"  comment : {comment};",
             f"  revision : {revision};",
             "  delay_model : table_lookup;",
             f"  time_unit : \"{header.time_unit}\";",
             f"  voltage_unit : \"{header.voltage_unit}\";",
             f"  current_unit : \"{header.current_unit}\";",
             f"  pulling_resistance_unit : \"{header.pulling_resistance_unit}\";",
             f"  leakage_power_unit : \"{header.leakage_power_unit}\";",
             f"  capacitive_load_unit ({_number(header.capacitive_load_unit[0])},{header.capacitive_load_unit[1]});",
             f"  voltage_map (VDD, {_number(vdd)});",
             "  voltage_map (VSS, 0);"]
    lines += [f"  {name} : {_number(getattr(header, name))};" for name in liberty_header.THRESHOLDS]
    lines += [f"  nom_process : 1;",
              f"  nom_temperature : {_number(corner.temp)};",
              f"  nom_voltage : {_number(vdd)};",
              f"  operating_conditions ({condition}) {{",
              "    process : 1;",
              f"    temperature : {_number(corner.temp)};",
              f"    voltage : {_number(vdd)};",
              "  }",
              f"  default_operating_conditions : {condition};"]

    # one template per distinct grid, shared by the cells that have it, and
    # the power tables' own kind of template on the same grid
    for group, variable_1, named in (("lu_table_template", "input_net_transition", str),
                                     ("power_lut_template", "input_transition_time",
                                      power_template_name)):
        for (index_1, index_2), name in templates.items():
            lines += [f"  {group} ({named(name)}) {{",
                      f"    variable_1 : {variable_1};",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({index_1});",
                      f"    index_2 ({index_2});",
                      "  }"]

    for result in results:
        lines += cell_group(result, vdd, templates[_grid_key(result.cell.grid)])
    lines.append("}")

    # written beside and renamed, so that a reader never sees half a library
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.partial")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return path


def leakage_groups(result):
    """The mean leakage over every input state, and one leakage_power group
    per state."""
    cell = result.cell
    states = [characterise.state_key(cell, vector) for vector in logic.input_vectors(cell.inputs)]
    unknown = [state for state in result.leakage if state not in states]
    if unknown:
        raise LibertyError(f"{cell.name}: leakage of {unknown[0]}, which is not a state of "
                           f"{', '.join(cell.inputs)}")
    lines = []
    for state in states:
        when = characterise.state_when(state)
        value = result.leakage.get(state)
        if value is None:
            raise LibertyError(f"{cell.name}: no leakage power when {when}")
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"{cell.name}: leakage power {value} when {when} is not a positive number")
        lines += ["    leakage_power () {",
                  f"      when : \"{when}\";",
                  f"      value : {_number(value)};",
                  "      related_pg_pin : VDD;",
                  "    }"]
    return sum(result.leakage[state] for state in states) / len(states), lines


def cell_group(result, vdd, template):
    cell = result.cell
    mean_leakage, leakage = leakage_groups(result)
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {_number(cell.area)};",
             f"    cell_leakage_power : {_number(mean_leakage)};",
             "    pg_pin (VDD) {", "      direction : input;", "      pg_type : primary_power;",
             "      voltage_name : \"VDD\";", "    }",
             "    pg_pin (VSS) {", "      direction : input;", "      pg_type : primary_ground;",
             "      voltage_name : \"VSS\";", "    }"]
    lines += leakage

    # inputs
    for pin in cell.inputs:
        low_rise, high_rise = result.capacitance_ff(pin, "rise", vdd)
        low_fall, high_fall = result.capacitance_ff(pin, "fall", vdd)
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      max_transition : {_number(cell.grid.slews_ps[-1])};",
                  f"      capacitance : {_number(max(high_rise, high_fall))};",
                  f"      rise_capacitance : {_number(high_rise)};",
                  f"      rise_capacitance_range ({_number(low_rise)}, {_number(high_rise)});",
                  f"      fall_capacitance : {_number(high_fall)};",
                  f"      fall_capacitance_range ({_number(low_fall)}, {_number(high_fall)});",
                  "    }"]

    # output and its arcs
    lines += [f"    pin ({cell.output}) {{",
              "      direction : output;",
              f"      function : \"{result.function}\";",
              "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              f"      max_capacitance : {_number(cell.grid.loads_ff[-1])};"]
    for arc, by_edge in characterise.liberty_arcs(result):
        lines += ["      timing () {",
                  f"        related_pin : \"{arc.pin}\";",
                  f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        where = f"{cell.name} {arc.pin}->{cell.output}"
        if arc.conditional:
            lines += [f"        when : \"{arc.when}\";", f"        sdf_cond : \"{arc.sdf_cond}\";"]
            where += f" when {arc.when}"
        for output_edge in ("rise", "fall"):
            tables = by_edge[arc.input_edge(output_edge)]
            lines += _table(f"cell_{output_edge}", template, cell.grid, tables.delay_ps, where)
            lines += _table(f"{output_edge}_transition", template, cell.grid, tables.transition_ps, where)
        lines.append("      }")

    # internal energy of the same arcs, in the library's energy unit
    scale = characterise.energy_unit_fj(cell.header)
    for arc, by_edge in characterise.liberty_arcs(result):
        lines += ["      internal_power () {",
                  f"        related_pin : \"{arc.pin}\";",
                  "        related_pg_pin : VDD;"]
        where = f"{cell.name} {arc.pin}->{cell.output}"
        if arc.conditional:
            lines.append(f"        when : \"{arc.when}\";")
            where += f" when {arc.when}"
        for output_edge in ("rise", "fall"):
            energies = [[energy / scale for energy in row]
                        for row in by_edge[arc.input_edge(output_edge)].energy_fj]
            lines += _table(f"{output_edge}_power", power_template_name(template), cell.grid, energies, where)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines
