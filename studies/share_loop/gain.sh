#!/usr/bin/env bash
set -euo pipefail
runs=$1
source ./common.sh
cases="1.8:50u 1.8:1m 1.5:50u 3.3:50u"

# CELLS
begin_part gain
for variant in $variants; do
  build_cells "$variant" open
done

# DECKS
for variant in $variants; do
  for state in closed open; do
    for point in $cases; do
      vdd=${point%:*}
      iload=${point#*:}
      for sample in nominal $(seq 1 "$samples"); do
        folder=$runs/gain/$variant/$state/${vdd}_$iload/$sample
        new_run "$folder"
        {
          header "Loop gain of ldo, $variant $state, sample $sample, $vdd V, $iload" \
            "$sample" "$vdd" "$iload" "$(cells_of "$variant" "$state")"
          tail -n +2 ../../benches/loop.sp
        } > "$folder/deck.cir"
        echo "$variant $vdd $iload $sample $state $folder" >> "$manifest"
      done
    done
  done
done

# RUN
cut -d' ' -f6 "$manifest" | run_decks

# TABLE
table gain
