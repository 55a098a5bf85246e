import re
import sys

netlist, cell, output = sys.argv[1:4]

with open(netlist) as source:
    lines = source.read().splitlines()

start = next(i for i, line in enumerate(lines) if line.startswith("* Design:") and line.split()[-1] == cell)
end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("* Design:")), len(lines))

# ngspice maps M instances to the built-in MOS models, so OSDI devices go on N lines,
# and the BSIM-CMG card takes its width from nfin rather than W
converted = []
for line in lines[start:end]:
    if re.match(r"^M\w+\s", line):
        line = "N" + line
        line = re.sub(r"\s+W=\S+", "", line)
    converted.append(line)

with open(output, "w") as sink:
    sink.write("\n".join(converted) + "\n")
