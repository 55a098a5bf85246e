#!/usr/bin/env bash
# unit tests, then the sign-off of every configuration, then the pending list
set -euo pipefail
cd "$(dirname "$0")/.."

python3 -m pytest -q

for configuration in signoff/*.toml; do
    signoff run "$configuration"
done

echo "signoff/pending:"
python3 -m jiffywire pending signoff/*.toml

echo "nominal bench, as run by signoff:"
cat build/reports/nominal.txt
