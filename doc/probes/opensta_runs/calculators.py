"""OpenSTA 3.1.0 on the written files of branch at 22 nm behind INVx1: a
delay calculator switched within a session, the pi Tcl form under each
calculator, and an arrival read before any report. Run from the project's
root after

    jiffy-wire write tests/cases/branch.json --technology 22 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R

It prints the wire delays of report_edges and the arrival at one load for
each case."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MODULE = "branch_22nm"
CORNER = "tt_0p70v_25c"
FOLDER = Path("build/nets") / MODULE
LIBERTY = Path("build/lib") / CORNER / f"jiffywire_asap7_{CORNER}.lib"
SPEF = f"read_spef {{{(FOLDER / f'{MODULE}.detailed_rc.spef').resolve()}}}"
TCL = f"source {{{(FOLDER / f'{MODULE}.{CORNER}.pi.tcl').resolve()}}}"
REPORTS = """report_dcalc -from drv/A -to drv/Y -max -digits 3
report_edges -from drv/Y -digits 3
report_arrival load_east_end/A -digits 3"""

CASES = {
    "detailed RC SPEF, dmp_ceff_elmore then dmp_ceff_two_pole in one session":
        [SPEF, "set_delay_calculator dmp_ceff_elmore", REPORTS,
         "set_delay_calculator dmp_ceff_two_pole", REPORTS],
    "detailed RC SPEF, dmp_ceff_two_pole in a fresh process":
        [SPEF, "set_delay_calculator dmp_ceff_two_pole", REPORTS],
    "detailed RC SPEF, arnoldi": [SPEF, "set_delay_calculator arnoldi", REPORTS],
    "pi Tcl form, dmp_ceff_elmore": [TCL, "set_delay_calculator dmp_ceff_elmore", REPORTS],
    "pi Tcl form, dmp_ceff_two_pole": [TCL, "set_delay_calculator dmp_ceff_two_pole", REPORTS],
    "pi Tcl form, arnoldi": [TCL, "set_delay_calculator arnoldi", REPORTS],
    "detailed RC SPEF, arrival read before any report":
        [SPEF, "puts [get_property [get_pins load_east_end/A] arrival_max_rise]"],
}

KEEP = re.compile(r"^(Pi model.*|Y -> \S+ wire|  [v^] -> [v^] .*| r .* f .*|-?\d+\.\d+)$")


def main():
    for path in (LIBERTY, FOLDER):
        if not path.exists():
            sys.exit(f"{path} is missing; run jiffy-wire write as the docstring says")
    with tempfile.TemporaryDirectory() as work:
        for title, lines in CASES.items():
            script = Path(work) / "case.tcl"
            script.write_text("\n".join([f"read_liberty {{{LIBERTY.resolve()}}}",
                                         f"read_verilog {{{(FOLDER / f'{MODULE}.v').resolve()}}}",
                                         f"link_design {MODULE}",
                                         "set_input_transition 30 [all_inputs]"] + lines) + "\n")
            run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                 capture_output=True, text=True, stdin=subprocess.DEVNULL)
            print(f"{title} (exit {run.returncode})")
            for line in (run.stdout + run.stderr).splitlines():
                if KEEP.match(line):
                    print(f"    {line}")


if __name__ == "__main__":
    main()
