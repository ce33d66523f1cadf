#!/usr/bin/env bash
# Usage: points.sh RUNS VARIANT. "armed" takes the committed cells, whose hold is armed by the
# rise of the input; "level" adds the level-only hold of hold.spice to them.
set -euo pipefail
runs=$1
variant=$2
cells=../../cells
folder=$runs/$variant
mkdir -p "$folder"

# NETLIST
cat $cells/ldo_pass.spice $cells/ldo_pair.spice $cells/ldo_amp.spice $cells/ldo_ctrl.spice \
  $cells/ldo_div.spice $cells/ldo_cout.spice $cells/ldo.spice > "$folder/cells.spice"
if [ "$variant" = level ]; then
  cat hold.spice >> "$folder/cells.spice"
  sed 's/^\.ends$/XLEVEL VIN VSS VG VREF IBIAS ldo_hold\n.ends/' $cells/ldo_core.spice >> "$folder/cells.spice"
else
  cat $cells/ldo_core.spice >> "$folder/cells.spice"
fi

# ONE DECK A POINT
for corner in "tt 27 typ" "ss -20 wcs" "ff 85 bcs"; do
  set -- $corner
  for vin in 1.5 1.8 3.3; do
    for load in 0 50u 200u 1m; do
      point=$folder/${1}_${vin}_${load}
      mkdir -p "$point"
      cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$point/"
      cat > "$point/deck.cir" <<DECK
Operating point of ldo at $1, $2 C, $vin V, $load, $variant hold
.lib cornerMOShv.lib mos_$1
.lib cornerRES.lib res_$3
.lib cornerCAP.lib cap_$3
.temp $2
.option rshunt=1e11
.include ../cells.spice
VIN vin 0 $vin
VREF vref 0 0.5
IBIAS vin ibias 1u
VSENSE vout vsense 0
ILOAD vout 0 $load
xdut vin 0 vout vsense vref ibias ldo
.control
set num_threads=1
optran 1 1 1 0 0 0
op
let vout_v = v(vout)
print vout_v
.endc
.end
DECK
      echo "$point"
    done
  done
done | xargs -P "${JOBS:-2}" -I{} sh -c 'cd {} && PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1 || true'

# COUNT
failed=$(grep -L '^vout_v = ' "$folder"/*/run.out | wc -l)
echo "$variant hold: $failed of 36 operating points failed"
