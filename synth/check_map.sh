#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 4 ]; then
  echo "usage: synth/check_map.sh TOOL LIBRARY KIT_LIBRARY FOLDER" >&2
  exit 2
fi
tool=$1
library=$2
kit_library=$3
folder=$4
root=$(cd "$(dirname "$0")/.." && pwd)

mkdir -p "$folder"
"$tool" tie-variants --lib "$library" --out "$folder/tied.lib" --techmap "$folder/tie_variants.v"

# Yosys keeps every Liberty file that it converts for ABC under TMPDIR, keyed on the path and the
# modification time in whole seconds, so a library rewritten within a second would be mapped from
# the stale copy. Each run therefore gets an empty TMPDIR of its own.
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

TMPDIR=$scratch \
MAP_DESIGN=$root/tests/cases/synth/adder_select.v \
MAP_TOP=adder_select \
MAP_LIB=$library \
MAP_TIED_LIB=$folder/tied.lib \
MAP_TECHMAP=$folder/tie_variants.v \
MAP_KIT_LIB=$kit_library \
MAP_NETLIST=$folder/adder_select.v \
  yosys -q -l "$folder/map.log" -c "$root/synth/map.tcl" || status=$?
if [ "${status:-0}" -ne 0 ]; then
  echo "check-map: FAIL: Yosys ended with status $status, see $folder/map.log" >&2
  exit 1
fi
