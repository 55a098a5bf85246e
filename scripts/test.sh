#!/usr/bin/env bash
# unit tests, the driver Liberty, the sign-off of every configuration, the
# Yosys maps, the pending list, the Table 2 study
set -euo pipefail
cd "$(dirname "$0")/.."

python3 -m pytest -q

# the driver Liberty of every corner and the six-cell sample, characterised afresh from ngspice
start=$SECONDS
rm -rf build/lib
python3 -m jiffywire characterise --configuration signoff/drivers-corners.toml
echo "driver characterisation took $((SECONDS - start)) s"
start=$SECONDS
python3 -m jiffywire characterise --configuration signoff/drivers-cells.toml
echo "six-cell sample characterisation took $((SECONDS - start)) s"

# the locked limits are included by their configuration, never run alone, and
# signoff/release/ lies outside this loop: jiffy-wire release runs it
configurations=()
for file in signoff/*.toml; do
    case "$file" in
        *.limits.toml) ;;
        *) configurations+=("$file") ;;
    esac
done
echo "sign-off configurations: ${configurations[*]}"
for configuration in "${configurations[@]}"; do
    signoff run "$configuration"
done

# Yosys maps a design with every Liberty that the run wrote, one map a file
TMPDIR=/tmp python3 -m jiffywire.drivers.yosys_map build/lib --design tests/cases/parity4.v \
    --work build/yosys_map

echo "driver Liberty against signoff's own runs and the kit's tables:"
python3 -m jiffywire report drivers-corners
python3 -m jiffywire report drivers-cells

# wall times of the benches as signoff ran them (the spec run, with a cold cache in CI)
echo "bench wall times:"
for bench in nominal sensitivity montecarlo nets; do
    line=$(grep -m1 '^wall time' "build/reports/$bench.txt")
    echo "  $bench: $line"
done

echo "driver-plus-wire bench, per cell and corner as signoff ran it:"
for report in build/reports/driver_nets_*.txt; do
    cell_corner=$(basename "$report" .txt)
    line=$(grep -m1 '^wall time' "$report")
    figure=$(grep -m1 'error_over_bound' "$report" | sed 's/^ *//')
    echo "  ${cell_corner#driver_nets_}: $figure, $line"
done

echo "signoff/pending:"
python3 -m jiffywire pending "${configurations[@]}"

echo "nominal, sensitivity, Monte Carlo and nets benches, as run by signoff:"
cat build/reports/nominal.txt build/reports/sensitivity.txt build/reports/montecarlo.txt \
    build/reports/nets.txt

echo "Table 2 study, which gates nothing but must run:"
python3 -m jiffywire bench table2
line=$(grep -m1 '^wall time' build/reports/table2.txt)
echo "  table2: $line"
