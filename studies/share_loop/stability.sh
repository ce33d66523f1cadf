#!/usr/bin/env bash
set -euo pipefail
runs=$1
source ./common.sh
vdd=1.8
loads="50u 1m"

# GAP BETWEEN THE SWEEPS UP AND DOWN
# Plots dc1 and dc2 hold the sweep up and the sweep down of the same points. Nothing is printed
# for the gap when their lengths differ, so that a sweep cut short fails.
gap() {
  cat <<CONTROL
let ${1}_points_up = length(dc1.v(vout))
let ${1}_points_down = length(dc2.v(vout))
print ${1}_points_up ${1}_points_down
if ${1}_points_up = ${1}_points_down
  let index = 0
  let ${1}_gap = 0
  repeat \$&${1}_points_up
    let difference = abs(dc1.v(vout)[index] - dc2.v(vout)[${1}_points_up - 1 - index])
    if difference > ${1}_gap
      let ${1}_gap = difference
    end
    let index = index + 1
  end
  print ${1}_gap
end
CONTROL
}

# CORNERS OF A RAMP OF THE HOLD
# Twenty steps of 50 ns after a start in us, from one value of the control to another.
ramp() {
  awk -v from="$1" -v to="$2" -v start="$3" \
    'BEGIN { for (step = 1; step <= 20; step++) printf " %gu %g", start + step / 20, from + (to - from) * step / 20 }'
}

# DECKS
begin_part stability
for variant in $variants; do
  cells=$(cells_of "$variant" closed)
  for sample in $(seq 1 "$samples"); do

    # Load sweep
    folder=$runs/stability/$variant/$sample/load_sweep
    new_run "$folder"
    {
      header "Load swept up and down, $variant, sample $sample, $vdd V" "$sample" "$vdd" 0 "$cells"
      circuit
      echo ".control"
      echo "set num_threads=1"
      echo "dc iload 0 1m 10u"
      echo "dc iload 1m 0 -10u"
      gap load
      echo ".endc"
      echo ".end"
    } > "$folder/deck.cir"
    echo "$variant $sample load_sweep - $folder" >> "$manifest"

    for iload in $loads; do

      # Operating point and input sweep
      folder=$runs/stability/$variant/$sample/point_$iload
      new_run "$folder"
      {
        header "Operating point and input swept up and down, $variant, sample $sample, $vdd V, $iload" \
          "$sample" "$vdd" "$iload" "$cells"
        circuit
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        echo "let vout_op = v(vout)"
        echo "print vout_op"
        echo "dc vin 1.5 3.3 10m"
        echo "dc vin 3.3 1.5 -10m"
        gap vin
        echo ".endc"
        echo ".end"
      } > "$folder/deck.cir"
      echo "$variant $sample point $iload $folder" >> "$manifest"

      # Forced starts
      # A B source holds VOUT or VG at VSS or at VIN from 10 to 30 us. Its conductance rises from 0
      # to 1 S over 10 to 11 us, a decade every 77 ns, and falls back the same way over 30 to 31 us,
      # since a switch of 1 ohm that let go within one step stopped runs with too small a time step
      # at IBIAS. For the same reason the run integrates by Gear, and each ramp has 20 corners, at
      # each of which ngspice takes a short step. The control of the hold is 0 at the operating
      # point, because ngspice scales sources while it steps them up to the operating point, and a
      # control in the exponent turned the hold on there.
      # The run starts from the operating point, because .ic of a node inside the hold left ngspice
      # with too small a time step at IBIAS in most samples, and it runs to 3 ms, because the
      # control section takes up to a millisecond to come back from its clamp. The load is the
      # resistor that draws the same current at 1.2 V, because the bench's ideal current source
      # drives VOUT below VSS while the pass is held off, and ngspice then stops.
      case $iload in 50u) rload=24k ;; 1m) rload=1.2k ;; *) echo "no load resistor for $iload" >&2; exit 1 ;; esac
      for node in vout xdut.xcore.vg; do
        for level in 0 $vdd; do
          name=${node##*.}
          folder=$runs/stability/$variant/$sample/start_${iload}_${name}_$level
          new_run "$folder"
          {
            header "$name held at $level V from 10 to 30 us, $variant, sample $sample, $vdd V, $rload" \
              "$sample" "$vdd" 0 "$cells"
            circuit
            echo "RLOAD vout 0 $rload"
            echo ".option method=gear"
            echo "VHOLD hold 0 pwl(0 0 10u 0$(ramp 0 1 10) 30u 1$(ramp 1 0 30))"
            echo "BHOLD $node 0 i = 1e-13 * (exp(29.93 * v(hold)) - 1) * (v($node) - $level)"
            cat <<CONTROL
.control
set num_threads=1
op
let vout_op = v(vout)
print vout_op
tran 0.5u 3m 0 0.5u
meas tran vout_9u find v(vout) at=9u
meas tran held find v($node) at=25u
meas tran vout_2900u find v(vout) at=2.9m
meas tran vout_3000u find v(vout) at=3m
.endc
.end
CONTROL
          } > "$folder/deck.cir"
          echo "$variant $sample start $iload $folder $name $level" >> "$manifest"
        done
      done
    done
  done
done

# RUN
cut -d' ' -f5 "$manifest" | run_decks

# TABLE
table stability
