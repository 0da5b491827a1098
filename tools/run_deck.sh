#!/usr/bin/env bash
# =============================================================================
# run_deck.sh    run one bench at one corner while designing
# =============================================================================
# Usage: tools/run_deck.sh CORNER DECK RUNDIR [CELL.spice ...]
# VDD_OVERRIDE, TEMP_OVERRIDE, MOS_OVERRIDE (tt, ss, ff), RES_OVERRIDE and
# CAP_OVERRIDE (res_wcs, cap_bcs, ...) move one corner to a crossing.
# Writes RUNDIR/run.sp with the kit's corner models, the solver options of
# signoff/docafe.toml, the cells and the deck, much as signoff assembles it,
# and runs ngspice there on one thread.
set -euo pipefail
corner=$1; deck=$2; rundir=$3; shift 3
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  typical) mos=tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=27 ;;
  slow)    mos=ss; res=res_wcs; cap=cap_wcs; vdd=2.7; temp=-40 ;;
  fast)    mos=ff; res=res_bcs; cap=cap_bcs; vdd=3.6; temp=85 ;;
  *) echo "run_deck: unknown corner $corner" >&2; exit 2 ;;
esac
vdd=${VDD_OVERRIDE:-$vdd}
temp=${TEMP_OVERRIDE:-$temp}
mos=${MOS_OVERRIDE:-$mos}
res=${RES_OVERRIDE:-$res}
cap=${CAP_OVERRIDE:-$cap}

options=$(sed -n 's/^options *= *"\(.*\)"$/\1/p' signoff/docafe.toml)
[ -n "$options" ] || { echo "run_deck: no [spice] options in signoff/docafe.toml" >&2; exit 2; }

mkdir -p "$rundir"
root=$(pwd)
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOShv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".option $options"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  for cell in "$@"; do echo ".include $root/$cell"; done
  tail -n +2 "$deck" | sed -e "s#^\.include circuits/#.include $root/circuits/#" -e "s#^\.include benches/#.include $root/benches/#"
} > "$rundir/run.sp"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$rundir/.spiceinit"
echo "set num_threads=1" >> "$rundir/.spiceinit"
cd "$rundir" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -40 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' run.log || true
