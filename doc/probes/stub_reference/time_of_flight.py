#!/usr/bin/env python3
"""The nominal bench's ngspice reference at every bundled stub end against
the stub's time of flight l sqrt(L C), a hand calculation from the
project's parasitic equations. Where the front reaches the open end at more
than half the step, the distributed line's 50% delay is the time of flight.
Run from the project root after jiffy-wire bench nominal:
python3 doc/probes/stub_reference/time_of_flight.py [build/reports/nominal.txt]"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from lone_stubs import flight, lone  # noqa: E402

from jiffywire.technology import technology  # noqa: E402

LENGTHS = (20, 35, 50, 75, 100, 150, 200, 300)


def main():
    report = Path(sys.argv[1] if len(sys.argv) > 1 else "build/reports/nominal.txt").read_text()
    print(report.splitlines()[0])
    print(f"{'end':<18} {'flight ps':>9} {'front':>6} {'ngspice ps':>10} {'against flight':>14}")
    for node_nm in (22, 32, 45):
        for length in LENGTHS:
            time_of_flight, height = flight(lone(length, node_nm), technology(node_nm))
            found = re.search(rf"^stubs/{node_nm}nm/e{length}\s+\S+\s+\S+\s+(\S+)", report,
                              re.MULTILINE)
            if found is None:
                sys.exit(f"no row of stubs/{node_nm}nm/e{length} in the report")
            reference = float(found.group(1))
            mark = "  front past half" if height > 0.5 else ""
            print(f"stubs/{node_nm}nm/e{length:<6} {time_of_flight * 1e12:>9.3f} {height:>6.3f} "
                  f"{reference:>10.3f} {100 * (reference / (time_of_flight * 1e12) - 1):>+13.2f}%"
                  + mark)


if __name__ == "__main__":
    main()
