#!/usr/bin/env bash
set -euo pipefail
runs=$1
points=$2
first_seed=$3
samples=$4
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$runs"

# NETLIST
for cell in ldo_pass ldo_div ldo_pair ldo_amp ldo_ctrl ldo_bias ldo_hold ldo_core ldo_cout ldo; do
  cat ../../cells/$cell.spice
done > "$runs/cells.spice"

# INIT
# The sign-off tool adds two lines to the kit's init, and we add them too so that our figures
# compare with its own. Op by transient stays off, as signoff/ldo.toml explains, and figures
# print to ten digits.
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$runs/.spiceinit"
printf 'optran 1 1 1 0 0 0\nset numdgt=10\n' >> "$runs/.spiceinit"

# ONE DECK A RUN
for ((seed = first_seed; seed < first_seed + samples; seed++)); do
  while read -r bench vdd name value; do
    run=$runs/seed_$seed/${bench}_$vdd${value:+_$value}
    mkdir -p "$run"
    cp "$runs/cells.spice" "$runs/.spiceinit" "$run/"
    rm -f "$run/run.out" "$run/status"
    {
      echo "* $bench at tt, $vdd V, 27 C, seed $seed"
      echo ".lib $models/cornerMOSlv.lib mos_tt_mismatch"
      echo ".lib $models/cornerMOShv.lib mos_tt_mismatch"
      echo ".lib $models/cornerRES.lib res_typ_mismatch"
      echo ".lib $models/cornerCAP.lib cap_typ_mismatch"
      echo ".lib $models/cornerHBT.lib hbt_typ_mismatch"
      echo ".lib $models/cornerDIO.lib dio_tt"
      echo ".option seed=$seed rshunt=1e11"
      echo ".temp 27"
      echo ".param vdd=$vdd"
      if [ -n "$name" ]; then
        echo ".param $name=$value"
      fi
      echo ".include cells.spice"
      tail -n +2 ../../benches/$bench.sp
    } > "$run/deck.cir"
    echo "$run"
  done < "$points"
done | xargs -P "$JOBS" -n 1 sh -c 'cd "$1" && { PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1; echo $? > status; }' run

# COUNT
failed=$(find "$runs" -name status -exec grep -L '^0$' {} + | wc -l)
echo "$runs: $(find "$runs" -name status | wc -l) runs, $failed of them ended with an error"
