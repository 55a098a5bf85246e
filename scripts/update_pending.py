#!/usr/bin/env python3
"""Replaces the nodes:, statistics:, sensitivity: and montecarlo: rows of
signoff/pending with the ones that the last `jiffy-wire bench nominal`,
`jiffy-wire bench sensitivity` and `jiffy-wire bench montecarlo` wrote to
build/reports/NAME.pending. A nominal miss row keeps the explanation that
follows its measured figures."""
import sys
from pathlib import Path

PENDING = Path("signoff/pending")
SUGGESTED = [Path(f"build/reports/{bench}.pending")
             for bench in ("nominal", "sensitivity", "montecarlo")]
MISS_HEADING = "# nominal delay misses, left out of every written model"
DOMAIN_HEADING = "# nodes outside the two-pole domain (b2 <= 0): no model delay is given"
STATISTICS_HEADING = "# nodes outside the statistical domain: no mean or sigma is given"
SENSITIVITY_HEADING = ("# sensitivity misses (a Galerkin d0j past its class bound), left out of "
                       "every written model")
MONTECARLO_HEADING = ("# Monte Carlo misses (mean or sigma past its bound against 200 ngspice "
                      "samples), left out of every written model")
UNSETTLED_HEADING = ("# figures whose ngspice reference does not settle against the finer "
                     "ladder: not judged, left out of every written model")
HEADINGS = (MISS_HEADING, DOMAIN_HEADING, STATISTICS_HEADING, SENSITIVITY_HEADING,
            MONTECARLO_HEADING, UNSETTLED_HEADING)


def main():
    lines = PENDING.read_text().splitlines()
    suggested = [line for path in SUGGESTED for line in path.read_text().splitlines()
                 if line.strip()]
    if any(h not in lines for h in HEADINGS):
        sys.exit(f"{PENDING}: the node headings are missing")

    explanations = {}
    for line in lines:
        if line.startswith("nodes:miss:") and "; left out" not in line:
            key, reason = line.split(None, 1)
            explanations[key] = reason.split("; ", 1)[1].split("; ", 1)[-1]

    misses = []
    for line in suggested:
        if line.startswith("nodes:miss:"):
            key = line.split()[0]
            if key in explanations:
                line = line.replace("; left out", "; " + explanations[key])
            misses.append(line)
    domain = [line for line in suggested if line.startswith("nodes:domain:")]
    spread = [line for line in suggested if line.startswith("statistics:domain:")]
    sensitivity = [line for line in suggested if line.startswith("sensitivity:")]
    montecarlo = [line for line in suggested if line.startswith("montecarlo:miss-")]
    unsettled = [line for line in suggested
                 if line.startswith(("nodes:unsettled:", "montecarlo:unsettled-"))]

    kept = [line for line in lines if not line.startswith(("nodes:", "statistics:",
                                                           "sensitivity:", "montecarlo:"))]
    kept[kept.index(MISS_HEADING) + 1:kept.index(MISS_HEADING) + 1] = misses
    kept[kept.index(DOMAIN_HEADING) + 1:kept.index(DOMAIN_HEADING) + 1] = domain
    kept[kept.index(STATISTICS_HEADING) + 1:kept.index(STATISTICS_HEADING) + 1] = spread
    kept[kept.index(SENSITIVITY_HEADING) + 1:kept.index(SENSITIVITY_HEADING) + 1] = sensitivity
    kept[kept.index(MONTECARLO_HEADING) + 1:kept.index(MONTECARLO_HEADING) + 1] = montecarlo
    kept[kept.index(UNSETTLED_HEADING) + 1:kept.index(UNSETTLED_HEADING) + 1] = unsettled
    PENDING.write_text("\n".join(kept) + "\n")
    print(f"{PENDING}: {len(misses)} misses, {len(domain)} nodes outside the domain, "
          f"{len(spread)} outside the statistical domain, {len(sensitivity)} sensitivity "
          f"misses, {len(montecarlo)} Monte Carlo misses and {len(unsettled)} unsettled figures")


if __name__ == "__main__":
    main()
