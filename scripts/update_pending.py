#!/usr/bin/env python3
"""Replaces the nodes: and statistics: rows of signoff/pending with the ones
that the last `jiffy-wire bench nominal` wrote to build/reports/nominal.pending.
A miss row keeps the explanation that follows its measured figures."""
import sys
from pathlib import Path

PENDING = Path("signoff/pending")
SUGGESTED = Path("build/reports/nominal.pending")
MISS_HEADING = "# nominal delay misses, left out of every written model"
DOMAIN_HEADING = "# nodes outside the two-pole domain (b2 <= 0): no model delay is given"
STATISTICS_HEADING = "# nodes outside the statistical domain: no mean or sigma is given"


def main():
    lines = PENDING.read_text().splitlines()
    suggested = [line for line in SUGGESTED.read_text().splitlines() if line.strip()]
    if any(h not in lines for h in (MISS_HEADING, DOMAIN_HEADING, STATISTICS_HEADING)):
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

    kept = [line for line in lines if not line.startswith(("nodes:", "statistics:"))]
    kept[kept.index(MISS_HEADING) + 1:kept.index(MISS_HEADING) + 1] = misses
    kept[kept.index(DOMAIN_HEADING) + 1:kept.index(DOMAIN_HEADING) + 1] = domain
    kept[kept.index(STATISTICS_HEADING) + 1:kept.index(STATISTICS_HEADING) + 1] = spread
    PENDING.write_text("\n".join(kept) + "\n")
    print(f"{PENDING}: {len(misses)} misses, {len(domain)} nodes outside the domain and "
          f"{len(spread)} outside the statistical domain")


if __name__ == "__main__":
    main()
