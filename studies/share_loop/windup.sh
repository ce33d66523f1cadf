#!/usr/bin/env bash
set -euo pipefail
runs=$1
source ./common.sh
supplies="1.5 3.3"

# DECKS
begin_part windup
for variant in $variants; do
  cells=$(cells_of "$variant" closed)
  for vdd in $supplies; do
    for sample in $(seq 1 "$samples"); do

      # Operating points with no load and at 1 mA
      folder=$runs/windup/$variant/op_$vdd/$sample
      new_run "$folder"
      {
        header "Control section of ldo at no load and 1 mA, $variant, sample $sample, $vdd V" \
          "$sample" "$vdd" 0 "$cells"
        circuit
        echo ".control"
        echo "set num_threads=1"
        for iload in 0 1m; do
          echo "alter iload $iload"
          echo "op"
          echo "let vout_$iload = v(vout)"
          echo "let mnx_$iload = @n.xdut.xcore.xctrl.xmnx.nsg13_hv_nmos[ids]"
          echo "let ctrl_$iload = v(xdut.xcore.xctrl.ctrl)"
          echo "let o1_$iload = v(xdut.xcore.xctrl.o1)"
          echo "print vout_$iload mnx_$iload ctrl_$iload o1_$iload"
        done
        echo ".endc"
        echo ".end"
      } > "$folder/deck.cir"
      echo "$variant $vdd $sample op $folder" >> "$manifest"

      # Slow load ramp
      folder=$runs/windup/$variant/ramp_$vdd/$sample
      new_run "$folder"
      {
        header "Load ramp of ldo, $variant, sample $sample, $vdd V" "$sample" "$vdd" 0 "$cells"
        tail -n +2 ../../benches/load_ramp.sp
      } > "$folder/deck.cir"
      echo "$variant $vdd $sample ramp $folder" >> "$manifest"
    done
  done
done

# RUN
# The ramps go first, since they are the long runs.
{ grep ' ramp ' "$manifest"; grep ' op ' "$manifest"; } | cut -d' ' -f5 | run_decks

# TABLES
table windup runs.awk
