#!/usr/bin/env bash
# Characterises the library's cells from an empty cache at -j 2 and -j 8
set -euo pipefail
corner=${CORNER:-tt}
cells=$(python3 -c "import tomllib; print(' '.join(tomllib.load(open('config/sky130hd.toml', 'rb'))['library']['cells']))")

make --no-print-directory tool $(for cell in $cells; do echo build/cells/$cell/arcs.json; done) > /dev/null

printf '%-6s %-26s %7s %8s %8s %16s\n' jobs cell tables points wall_s process_peak_mb
for jobs in 2 8; do
  work=build/bench/j$jobs
  rm -rf "$work"
  mkdir -p "$work"
  total_start=$(date +%s.%N)
  for cell in $cells; do
    start=$(date +%s.%N)
    pin=""
    [ "$jobs" = 2 ] && pin="taskset -c 0,1"
    $pin /usr/bin/time -f '%M' -o "$work/$cell.mem" \
      build/cmake/stackarc characterise --arcs build/cells/$cell/arcs.json --config config/sky130hd.toml \
      --corner "$corner" --out "$work/cells/$cell/nldm.json" --work "$work" -j "$jobs" 2> "$work/$cell.log" \
      || { tail -5 "$work/$cell.log"; exit 1; }
    end=$(date +%s.%N)
    read -r tables points < <(python3 -c "import json; d = json.load(open('$work/cells/$cell/nldm.json')); print(d['tables'], d['simulated_points'])")
    # largest resident set of any one process of the run (the tool or one ngspice), as GNU time
    # reports it; with N parallel runs the total is about N times the ngspice figure
    printf '%-6s %-26s %7s %8s %8.1f %16.0f\n' "$jobs" "$cell" "$tables" "$points" "$(echo "$end - $start" | bc)" \
      "$(echo "$(cat "$work/$cell.mem") / 1024" | bc -l)"
  done
  total_end=$(date +%s.%N)
  printf '%-6s %-26s %7s %8s %8.1f\n' "$jobs" "all" "" "" "$(echo "$total_end - $total_start" | bc)"
done
