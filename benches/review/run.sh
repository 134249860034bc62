#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../build/review"
pdk="${PDK_ROOT:-/opt/pdk}/sky130A"
mkdir -p "$work"

# CORNERS
{
  while read -r corner process supply temp low; do
    echo ".lib $corner"
    echo ".lib $pdk/libs.tech/combined/sky130.lib.spice $process"
    echo ".param supply=$supply vddl=$low"
    echo ".temp $temp"
    echo ".endl $corner"
  done <<END
tt tt 1.80 25 1.20
ss ss 1.60 100 1.08
fs_cold fs 1.95 -40 1.08
tt_090 tt 1.80 25 0.90
END
} > "$work/corners.lib"

# the level shifter is sized where its pull-downs are weakest against the latch
corners_of() {
  case $1 in
    ls_*) echo "tt ss fs_cold tt_090" ;;
    *) echo "tt ss" ;;
  esac
}

# RUNS
status=0
for deck in "$@"; do
  for corner in $(corners_of "$deck"); do
    run="$work/${deck}_$corner"
    mkdir -p "$run"
    ln -sf "$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$run/kit.spice"
    # the AFA6 as drawn, and a copy whose carry pull-up has lost its CIN pfet, B's pfet driving COUTB
    cp "$here/../../cells/daslice_afa6/daslice_afa6.cdl" "$run/afa6.cdl"
    sed -e 's/daslice_afa6\b/daslice_afa6_no_cin_pfet/' -e '/^XMP3 COUTB CIN p1 VDD /d' \
        -e 's/^XMP2 p1 B VDD VDD /XMP2 COUTB B VDD VDD /' "$run/afa6.cdl" > "$run/afa6_no_cin_pfet.cdl"
    if cmp -s "$run/afa6.cdl" "$run/afa6_no_cin_pfet.cdl" || grep -q '^XMP3 ' "$run/afa6_no_cin_pfet.cdl"; then
      echo "the CIN pfet of daslice_afa6 was not found where this run expects it" >&2
      exit 1
    fi
    sed "s|^\.lib corners\.lib .*|.lib $work/corners.lib $corner|" "$here/$deck.sp" > "$run/deck.sp"
    if ! (cd "$run" && ngspice -b deck.sp > run.log 2>&1) || grep -qiE 'error|failed' "$run/run.log" \
        || grep -qE '^[a-z0-9_]+ = *$' "$run/run.log"; then
      echo "$deck at $corner: ngspice failed or a measurement is missing, see $run/run.log" >&2
      status=1
    fi
    sed -n "s/^\([a-z0-9_]*\) = /$deck $corner: \1 = /p" "$run/run.log"
  done
done
exit $status
