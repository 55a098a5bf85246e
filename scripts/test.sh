#!/usr/bin/env bash
# unit tests, the sign-off of every configuration, the pending list, the Table 2 study
set -euo pipefail
cd "$(dirname "$0")/.."

python3 -m pytest -q

# the locked limits are included by their configuration, never run alone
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

echo "signoff/pending:"
python3 -m jiffywire pending "${configurations[@]}"

echo "nominal bench, as run by signoff:"
cat build/reports/nominal.txt

echo "Table 2 study, which gates nothing but must run:"
python3 -m jiffywire bench table2
