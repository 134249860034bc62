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

# The two CMA decks carry their own copy of the widths, so they must agree.
if ! diff <(grep '^\.param w' "$here/cma_sizing.sp") <(grep '^\.param w' "$here/cma_chain.sp") > /dev/null; then
  echo "cma_sizing.sp and cma_chain.sp have different widths" >&2
  exit 1
fi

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
    sed "s|^\.lib corners\.lib .*|.lib $work/corners.lib $corner|" "$here/$deck.sp" > "$work/${deck}_$corner.sp"
    ngspice -b "$work/${deck}_$corner.sp" > "$work/${deck}_$corner.log" 2>&1 &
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
    log="$work/${deck}_$corner.log"
    logs+=("$log")
    if grep -qiE 'error|failed' "$log"; then
      echo "ngspice reported an error, see $log" >&2
      status=1
    fi
  done
done
python3 "$here/figures.py" "${logs[@]}" || status=1
exit $status
