#!/usr/bin/env bash
# Runs a block bench deck by hand while designing, the way signoff runs a deck bench:
# the corner's kit libraries, .temp and the {vdd}/{vcc} parameters go in a header, every
# netlisted leaf cell of build/cells and the kit's standard cells are included, and $ROOT in
# the deck becomes the project's root. One folder a run, one thread an ngspice run.
# usage: tools/rundeck.sh DECK [tt|slow|fast] [RUNDIR]
set -euo pipefail
deck=$(readlink -f "$1"); corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
run=${3:-$root/build/runs/$(basename "$deck" .sp)-$corner}
mkdir -p "$run"
M=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)   mos=mos_tt; res=res_typ; cap=cap_typ; hbt=hbt_typ; dio=dio_tt; vdd=1.2;  vcc=2.5;   temp=27 ;;
  slow) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; vdd=1.14; vcc=2.375; temp=100 ;;
  fast) mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; vdd=1.26; vcc=2.625; temp=0 ;;
  *) echo "rundeck: unknown corner $corner" >&2; exit 2 ;;
esac
{
  echo "* header for corner $corner"
  echo ".lib $M/cornerMOSlv.lib $mos"
  echo ".lib $M/cornerMOShv.lib $mos"
  echo ".lib $M/cornerRES.lib $res"
  echo ".lib $M/cornerCAP.lib $cap"
  echo ".lib $M/cornerHBT.lib $hbt"
  echo ".lib $M/cornerDIO.lib $dio"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param vcc=$vcc"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  for f in "$root"/build/cells/*.spice; do [ -e "$f" ] && echo ".include $f"; done
} > "$run/header.spice"
{ head -n 1 "$deck"; echo ".include $run/header.spice"; tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"; } > "$run/deck.sp"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
cd "$run"
export PDK=ihp-sg13g2
ngspice -b deck.sp > run.log 2>&1 || { tail -n 30 run.log >&2; echo "rundeck: ngspice failed, log in $run/run.log" >&2; exit 1; }
if grep -qiE '^(error|.*fatal)' run.log; then grep -iE 'error|fatal' run.log | head >&2; echo "rundeck: errors in $run/run.log" >&2; exit 1; fi
grep -E '^[A-Za-z_][A-Za-z0-9_.]* *= *[-+0-9.eE]+ *$' run.log || true
echo "rundeck: log in $run/run.log" >&2
