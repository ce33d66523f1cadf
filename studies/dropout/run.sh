#!/usr/bin/env bash
set -euo pipefail
runs=$1
cells=../../cells
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
folder=$runs/ss_85
mkdir -p "$folder"

# NETLIST
for cell in ldo_pass ldo_div ldo_pair ldo_amp ldo_ctrl ldo_bias ldo_hold ldo_core ldo_cout ldo; do
  cat "$cells/$cell.spice"
done > "$folder/cells.spice"

# DECK
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
{
  echo "Dropout of ldo at ss, wcs and 85 C"
  echo ".lib $models/cornerMOSlv.lib mos_ss"
  echo ".lib $models/cornerMOShv.lib mos_ss"
  echo ".lib $models/cornerRES.lib res_wcs"
  echo ".lib $models/cornerCAP.lib cap_wcs"
  echo ".lib $models/cornerHBT.lib hbt_wcs"
  echo ".lib $models/cornerDIO.lib dio_ss"
  echo ".option seed=1 rshunt=1e11"
  echo ".temp 85"
  echo ".param vdd=1.5"
  echo ".param iload=1m"
  echo ".include cells.spice"
  tail -n +2 ../../benches/dropout.sp
} > "$folder/deck.cir"

# RUN
# A run that prints no figure fails here rather than reading as a pass.
(cd "$folder" && PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1) || { echo "dropout: ngspice failed, see $folder/run.out"; exit 1; }
grep -E '^dropout_mv *= ' "$folder/run.out" || { echo "dropout: no dropout_mv in $folder/run.out"; exit 1; }
