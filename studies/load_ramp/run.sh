#!/usr/bin/env bash
set -euo pipefail
runs=$1
sample=$2
vdd=$3
cells=../../cells
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
folder=$runs/${sample}_$vdd
mkdir -p "$folder"

# NETLIST
for cell in ldo_pass ldo_div ldo_pair ldo_amp ldo_ctrl ldo_bias ldo_hold ldo_core ldo_cout ldo; do
  cat "$cells/$cell.spice"
done > "$folder/cells.spice"

# DECK
# A sample takes the kit's mismatch libraries and its own seed, as signoff runs it.
if [ "$sample" = nominal ]; then
  mismatch=""
  seed=1
else
  mismatch=_mismatch
  seed=$sample
fi
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
{
  head -n 1 currents.sp
  echo ".lib $models/cornerMOSlv.lib mos_tt$mismatch"
  echo ".lib $models/cornerMOShv.lib mos_tt$mismatch"
  echo ".lib $models/cornerRES.lib res_typ$mismatch"
  echo ".lib $models/cornerCAP.lib cap_typ$mismatch"
  echo ".lib $models/cornerHBT.lib hbt_typ$mismatch"
  echo ".lib $models/cornerDIO.lib dio_tt"
  echo ".option seed=$seed rshunt=1e11"
  echo ".temp 27"
  echo ".param vdd=$vdd"
  echo ".include cells.spice"
  tail -n +2 currents.sp
} > "$folder/deck.cir"

# RUN
(cd "$folder" && PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1) || { echo "load_ramp: ngspice failed, see $folder/run.out"; exit 1; }
[ -s "$folder/currents.txt" ] || { echo "load_ramp: no currents in $folder"; exit 1; }

# TABLE AT CHOSEN TIMES
echo "sample $sample at $vdd V"
awk -f table.awk "$folder/currents.txt"
