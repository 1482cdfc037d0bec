#!/usr/bin/env bash
# Installs the Debian packages that the build and the checks use, where one is missing
set -euo pipefail

packages=(cmake ccache g++ make python3 bc time util-linux libeigen3-dev libgtest-dev libcli11-dev nlohmann-json3-dev libtomlplusplus-dev)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" > /dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "installing ${missing[*]}"
  if [ "$(id -u)" -ne 0 ]; then
    echo "install_deps: root is needed to install ${missing[*]}" >&2
    exit 1
  fi
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# TOOLS OF THE MACHINE
for command in magic ngspice sta yosys signoff; do
  command -v "$command" > /dev/null || { echo "install_deps: $command is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "install_deps: no sky130A under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }
