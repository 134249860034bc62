#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../build/sizing"
decks="cma_sizing afa5_sizing cma_chain"
# the approximate slice also runs in the low rows, at VDDL
corners_of() {
  case $1 in
    afa5_*) echo "tt ss tt_low ss_low" ;;
    *) echo "tt ss" ;;
  esac
}
models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
mkdir -p "$work"

# CORNERS
{
  echo ".lib tt"
  echo ".lib $models tt"
  echo ".param supply=1.80"
  echo ".temp 25"
  echo ".endl tt"
  echo ".lib ss"
  echo ".lib $models ss"
  echo ".param supply=1.60"
  echo ".temp 100"
  echo ".endl ss"
  echo ".lib tt_low"
  echo ".lib $models tt"
  echo ".param supply=1.20"
  echo ".temp 25"
  echo ".endl tt_low"
  echo ".lib ss_low"
  echo ".lib $models ss"
  echo ".param supply=1.08"
  echo ".temp 100"
  echo ".endl ss_low"
} > "$work/corners.lib"

# RUNS
pids=()
for deck in $decks; do
  for corner in $(corners_of "$deck"); do
    # one folder a run, because ngspice leaves model check files in its working folder
    run="$work/${deck}_$corner"
    mkdir -p "$run"
    sed "s|^\.lib corners\.lib .*|.lib $work/corners.lib $corner|" "$here/$deck.sp" > "$run/deck.sp"
    (cd "$run" && exec ngspice -b deck.sp > run.log 2>&1) &
    pids+=($!)
  done
done

status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done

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
