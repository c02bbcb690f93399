#!/usr/bin/env bash
# Block benches at the crossings of the specification's ranges that no sign-off corner covers.
# Usage: benches/crossings.sh [DECK ...]   (default: every block bench; run from the project root)
# Runs go to build/crossings/CROSSING/DECK/, three at a time, and each prints its figures.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
decks=${*:-clamp_loop conveyor_loop conveyor_check tnref_check latch_check ctrl_check write read_fast}

# name: devices, resistors, capacitors, supply, temperature
crossings="
ss_cold_typ mos_ss res_typ cap_typ 1.08 -40
ff_hot_low mos_ff res_bcs cap_bcs 1.08 85
ff_wcs mos_ff res_wcs cap_wcs 1.32 85
ss_bcs mos_ss res_bcs cap_bcs 1.08 -40
"

run_one() {
  local name=$1 mos=$2 res=$3 cap=$4 vdd=$5 temp=$6 deck=$7
  local dir=$root/build/crossings/$name/$deck
  mkdir -p "$dir"
  {
    head -1 "benches/$deck.sp"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    echo ".include $root/benches/mtj.sp"
    for f in "$root"/analog/*.sp; do echo ".include $f"; done
    tail -n +2 "benches/$deck.sp" | grep -v '^\.include analog/\|^\.include benches/mtj.sp' \
      | sed "s#\.include benches/#.include $root/benches/#"
  } > "$dir/run.sp"
  cat > "$dir/.spiceinit" <<EOF
set num_threads=1
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
EOF
  local status=0
  (cd "$dir" && ngspice -b run.sp > run.log 2>&1) || status=$?
  if [ $status -ne 0 ] || grep -q "^Error\|simulation(s) aborted" "$dir/run.log"; then
    echo "$name $deck: FAILED (see $dir/run.log)"
    return 0
  fi

  # the read walk is judged by its measurement script
  if [ -f "benches/stim/$deck.json" ]; then
    python3 benches/measure.py "benches/stim/$deck.json" --access --dir "$dir" >> "$dir/run.log" 2>&1 \
      || echo "measure: exit $?" >> "$dir/run.log"
  fi
  grep -E "^[a-z_0-9]+ = |^miss|^measure" "$dir/run.log" | sed "s/^/$name $deck: /"
}
export -f run_one
export root models

echo "$crossings" | while read -r name mos res cap vdd temp; do
  [ -z "$name" ] && continue
  for deck in $decks; do echo "$name $mos $res $cap $vdd $temp $deck"; done
done | xargs -P 3 -L 1 bash -c 'run_one "$@"' _
