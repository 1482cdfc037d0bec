#!/usr/bin/env bash
# Characterises, fits and plays back the library's cells from an empty cache at -j 2 and -j 8
set -euo pipefail
corner=${CORNER:-tt}
cells=$(python3 -c "import tomllib; print(' '.join(tomllib.load(open('config/sky130hd.toml', 'rb'))['library']['cells']))")

make --no-print-directory tool $(for cell in $cells; do echo build/cells/$cell/arcs.json; done) > /dev/null

seconds() { echo "$2 - $1" | bc; }

printf '%-6s %-26s %7s %8s %14s %8s %11s %16s\n' jobs cell tables points characterise_s fit_s playback_s process_peak_mb
# BENCH_JOBS picks the runs and BENCH_CORES the two cores of the 2-job run, so that it can run
# beside another pinned job
for jobs in ${BENCH_JOBS:-2 8}; do
  work=build/bench/j$jobs
  rm -rf "$work"
  mkdir -p "$work"
  pin=""
  [ "$jobs" = 2 ] && pin="taskset -c ${BENCH_CORES:-0,1}"
  total_start=$(date +%s.%N)
  for cell in $cells; do
    out=$work/cells/$corner/$cell
    start=$(date +%s.%N)
    $pin /usr/bin/time -f '%M' -o "$work/$cell.mem" \
      build/cmake/stackarc characterise --arcs build/cells/$cell/arcs.json --config config/sky130hd.toml \
      --corner "$corner" --out "$out/nldm.json" --work "$work" -j "$jobs" 2> "$work/$cell.log" \
      || { tail -5 "$work/$cell.log"; exit 1; }
    characterised=$(date +%s.%N)
    $pin /usr/bin/time -f '%M' -o "$work/$cell.fit.mem" \
      build/cmake/stackarc fit --arcs build/cells/$cell/arcs.json --config config/sky130hd.toml \
      --corner "$corner" --out "$out/csm.json" --work "$work" -j "$jobs" 2> "$work/$cell.fit.log" \
      || { tail -5 "$work/$cell.fit.log"; exit 1; }
    fitted=$(date +%s.%N)
    $pin /usr/bin/time -f '%M' -o "$work/$cell.playback.mem" \
      build/cmake/stackarc playback --csm "$out/csm.json" --nldm "$out/nldm.json" --config config/sky130hd.toml \
      --corner "$corner" --work "$work" -j "$jobs" 2> "$work/$cell.playback.log" \
      || { tail -5 "$work/$cell.playback.log"; exit 1; }
    played=$(date +%s.%N)
    read -r tables points < <(python3 -c "import json; d = json.load(open('$out/nldm.json')); print(d['tables'], d['simulated_points'])")
    # largest resident set of any one process of the three runs (the tool or one ngspice), as GNU
    # time reports it; with N parallel runs the total is about N times the ngspice figure
    peak=$(sort -n "$work/$cell.mem" "$work/$cell.fit.mem" "$work/$cell.playback.mem" | tail -1)
    printf '%-6s %-26s %7s %8s %14.1f %8.1f %11.1f %16.0f\n' "$jobs" "$cell" "$tables" "$points" \
      "$(seconds "$start" "$characterised")" "$(seconds "$characterised" "$fitted")" "$(seconds "$fitted" "$played")" \
      "$(echo "$peak / 1024" | bc -l)"
  done
  total_end=$(date +%s.%N)
  printf '%-6s %-26s %.1f s in all\n' "$jobs" "all" "$(seconds "$total_start" "$total_end")"
done
