#!/usr/bin/env bash
# installs what the build, the benches and the tests use; the EDA tools and the kit come with the machine
set -euo pipefail

if ! command -v make >/dev/null; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make >/dev/null
fi

missing=()
for tool in xschem ngspice magic signoff python3; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if ((${#missing[@]})); then
  echo "setup: not on PATH: ${missing[*]}" >&2
  exit 1
fi
if ! "${PYTHON_EXE:-python3}" -c 'import pya' 2>/dev/null; then
  echo "setup: ${PYTHON_EXE:-python3} has no klayout module (pya)" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi

python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
mkdir -p "$HOME/.xschem"
