#!/usr/bin/env bash
set -euo pipefail
runs=$1
source ./common.sh
vdd=1.5
rload=24k

# DECKS
# Signoff's row startup_settle_us_mc runs the bench with its operating point by transient turned
# off, so each run folder adds that to the kit's start-up file, and the committed cells give
# signoff's own figures.
begin_part startup
for variant in $variants; do
  for sample in $(seq 1 "$samples"); do
    folder=$runs/startup/$variant/$sample
    new_run "$folder"
    echo "optran 1 1 1 0 0 0" >> "$folder/.spiceinit"
    {
      header "Start-up of ldo, $variant, sample $sample, $vdd V, $rload" "$sample" "$vdd" 0 \
        "$(cells_of "$variant" closed)"
      echo ".param rload=$rload"
      tail -n +2 ../../benches/startup.sp
    } > "$folder/deck.cir"
    echo "$variant $sample $folder" >> "$manifest"
  done
done

# RUN
cut -d' ' -f3 "$manifest" | run_decks

# TABLE
table startup runs.awk
