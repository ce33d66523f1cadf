#!/usr/bin/env bash
set -euo pipefail
runs=$1
points=$2
tool=$3

strip() {
  grep -v '^ *\*' | grep -v '^ *$' | grep -v '^\.param' | sed 's/^ *//'
}

while read -r bench vdd name value; do
  ours=$runs/seed_1/${bench}_$vdd${value:+_$value}
  case=${name:+$name=$value, }
  theirs=$(ls -d "$tool"/*/spec/$bench/typical${name:+_${name}_$value}_vdd_${vdd}_sample_1 2>/dev/null | head -n 1 || true)
  if [ -z "$theirs" ]; then
    echo "$bench at $vdd V, ${case}seed 1: no run folder of the sign-off tool under $tool"
    echo
    continue
  fi
  echo "$bench at $vdd V, ${case}seed 1, against $theirs"

  # SAME BENCH BODY
  # The tool writes the bench without its comments and indents, so both are compared stripped.
  if diff -q <(tail -n +2 ../../benches/$bench.sp | strip) <(sed '1,/^\.include cells\.spice$/d' "$theirs/run.sp" | strip) > /dev/null; then
    echo "the tool's deck holds the committed bench"
  else
    echo "the tool's deck holds another version of the bench than the committed one"
  fi

  # FIGURES
  awk 'FNR == NR { if (NF == 3 && $2 == "=") tool[$1] = $3; next }
    NF == 3 && $2 == "=" && $1 in tool {
      printf "  %-16s %18s %18s %12.3g\n", $1, $3, tool[$1], $3 - tool[$1]
      delete tool[$1]
    }
    /^the loop has no gain margin/ { printf "  %-16s %18s\n", "gain_margin_db", "none" }
    END { for (figure in tool) printf "  %-16s %18s %18s\n", figure, "-", tool[figure] }' \
    "$theirs/run.log" "$ours/run.out" | sed '1i\  figure                         ours               tool   difference'
  echo
done < "$points"
