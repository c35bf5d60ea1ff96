#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh    installs what the benches and tests need
# ----------------------------------------------------------------------------
set -euo pipefail

# Debian packages
if [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync >/dev/null
fi

# Python packages
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# Tools and kit that come with the machine, not from a registry
missing=0
for tool in ngspice magic openvaf signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
for file in libs.tech/combined/sky130.lib.spice libs.tech/magic/sky130A.magicrc; do
  if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/$file" ]; then
    echo "setup: the sky130A kit has no $file under PDK_ROOT" >&2
    missing=1
  fi
done
exit $missing
