#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../build/sizing"
# --extracted: each deck's own subcircuit gives way to the netlist of `signoff extract signoff/daslice.toml`
extracted=""
if [ "${1:-}" = "--extracted" ]; then
  extracted="$here/../../build/extracted"
  work="$here/../../build/sizing_extracted"
elif [ $# -gt 0 ]; then
  echo "usage: run.sh [--extracted]" >&2
  exit 2
fi
decks="cma_sizing afa4_sizing afa5_sizing afa6_sizing ama1_sizing loa_sizing lsbuf_sizing iso0_sizing cma_chain afa6_chain ama1_chain"
# the approximate slices also run in the low rows, at VDDL
corners_of() {
  case $1 in
    afa4_* | afa5_* | afa6_* | ama1_* | loa_*) echo "tt ss tt_low ss_low" ;;
    # the level shifter's pull-downs are sized where the nfet is weakest against the pfet
    lsbuf_*) echo "tt ss fs_cold tt_090" ;;
    *) echo "tt ss" ;;
  esac
}
models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
mkdir -p "$work"

# CORNERS
{
  # name, process, supply of the cell, swing of A and B, temperature, VDDL; in a column the low
  # rows take A and B at the full swing of VDD and only CIN from a slice on VDDL
  while read -r corner process supply swing temp low; do
    echo ".lib $corner"
    echo ".lib $models $process"
    echo ".param supply=$supply vin=$swing vddl=$low"
    echo ".temp $temp"
    echo ".endl $corner"
  done <<END
tt tt 1.80 1.80 25 1.20
ss ss 1.60 1.60 100 1.08
tt_low tt 1.20 1.80 25 1.20
ss_low ss 1.08 1.60 100 1.08
fs_cold fs 1.95 1.95 -40 1.08
tt_090 tt 1.80 1.80 25 0.90
END
} > "$work/corners.lib"

# RUNS
# at most SIZING_JOBS ngspice processes at once, every core by default
runs=()
for deck in $decks; do
  for corner in $(corners_of "$deck"); do
    # one folder a run, because ngspice leaves model check files in its working folder
    run="$work/${deck}_$corner"
    mkdir -p "$run"
    sed "s|^\.lib corners\.lib .*|.lib $work/corners.lib $corner|" "$here/$deck.sp" > "$run/deck.sp"
    if [ -n "$extracted" ]; then
      cell=$(sed -n 's/^\.subckt \(daslice_[a-z0-9_]*\) .*/\1/p' "$run/deck.sp")
      if [ -z "$cell" ] || [ ! -f "$extracted/$cell.spice" ]; then
        echo "$deck: no extracted netlist of ${cell:-its cell} in $extracted" >&2
        exit 1
      fi
      awk -v netlist="$extracted/$cell.spice" \
        '/^\.subckt daslice_/ { print ".include " netlist; skip = 1; next }
         skip && /^\.ends/ { skip = 0; next }
         !skip' "$run/deck.sp" > "$run/extracted.sp"
      mv "$run/extracted.sp" "$run/deck.sp"
    fi
    runs+=("$run")
  done
done

status=0
printf '%s\n' "${runs[@]}" | xargs -P "${SIZING_JOBS:-$(nproc)}" -I{} sh -c 'cd "$1" && exec ngspice -b deck.sp > run.log 2>&1' sh {} \
  || status=1

# FIGURES
logs=()
for deck in $decks; do
  for corner in $(corners_of "$deck"); do
    log="$work/${deck}_$corner/run.log"
    logs+=("$log")
    if grep -qiE 'error|failed' "$log"; then
      echo "ngspice reported an error, see $log" >&2
      status=1
    fi
  done
done
python3 "$here/figures.py" "${logs[@]}" || status=1
exit $status
