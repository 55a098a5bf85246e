#!/usr/bin/env bash
# installs what jiffy-wire needs on a fresh machine of this kind
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
command -v patch >/dev/null || missing+=(patch)
command -v ngspice >/dev/null || missing+=(ngspice)
# setpriv ends every child with its run; capsh lets the tests drop root's override
command -v setpriv >/dev/null || missing+=(util-linux)
command -v capsh >/dev/null || missing+=(libcap2-bin)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice setpriv capsh signoff yosys sta; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

python3 -m pip install --quiet --disable-pip-version-check -e ".[test]"
