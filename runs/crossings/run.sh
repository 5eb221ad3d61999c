#!/usr/bin/env bash
# Crossing runs
# Each line below is one bench at one crossing of the ranges; its table is
# copied here with the command that made it. Names given as arguments pick
# some of the cases.
set -uo pipefail
cd "$(dirname "$0")/../.."
config=runs/crossings/crossings.toml
jobs=${JOBS:-1}
status=0
mkdir -p build/crossings

# name bench corner [samples=N] [parameter=value ...]
cases=(
  "pg_ss_lowrc pg ss_lowrc"
  "pg_ff_highrc pg ff_highrc"
  "vdiv_ss_lowrc vdiv ss_lowrc"
  "vdiv_ff_highrc vdiv ff_highrc"
  "osc_start_ss_cold_035 osc_start ss_cold vdd=0.35"
  "osc_start_ff_hot_025 osc_start ff_hot vdd=0.25"
  "osc_start_ss_lowrc osc_start ss_lowrc"
  "osc_start_ff_highrc osc_start ff_highrc"
  "osc_restart_ss_cold_035 osc_restart ss_cold vdd=0.35"
  "osc_restart_ff_hot_025 osc_restart ff_hot vdd=0.25"
  "osc_restart_ss_lowrc osc_restart ss_lowrc"
  "osc_restart_ff_highrc osc_restart ff_highrc"
  "cmp_trim_ss_lowrc cmp_trim ss_lowrc"
  "cmp_trim_ff_highrc cmp_trim ff_highrc"
  "top_ss_lowrc_035 top ss_lowrc samples=0 vdd=0.35 iload=1u"
  "cmp_trim_ss_search_cold cmp_trim ss_search_cold samples=30"
  "cmp_trim_ff_search_cold cmp_trim ff_search_cold samples=30"
)

# run each case and keep its table
for line in "${cases[@]}"; do
  read -r name bench corner extra <<<"$line"
  if [ $# -gt 0 ] && [[ " $* " != *" $name "* ]]; then continue; fi
  samples=10
  at=()
  for word in $extra; do
    case $word in
      samples=*) samples=${word#samples=} ;;
      *) at+=(--at "$word") ;;
    esac
  done
  command=(signoff sim "$config" "$bench" --corner "$corner" -j "$jobs" --samples "$samples" --out "build/crossings/$name" "${at[@]}")
  echo "crossings: $name"
  if "${command[@]}" > "build/crossings/$name.log" 2>&1; then result=ran; else result=failed; status=1; fi
  {
    echo "<!-- written by runs/crossings/run.sh: ${command[*]} ($result) -->"
    if [ -f "build/crossings/$name/spec/table.md" ]; then cat "build/crossings/$name/spec/table.md"
    else echo "No table: the run $result."; tail -n 5 "build/crossings/$name.log"; fi
  } > "runs/crossings/$name.md"
done
exit $status
