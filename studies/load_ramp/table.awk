BEGIN {
  split("5e-6 9e-4 1e-3 1.01e-3 1.02e-3 1.05e-3 1.08e-3 1.2e-3", wanted, " ")
  count = length(wanted)
  next_index = 1
  printf "%9s %7s %6s %6s %6s %8s %9s %8s %8s %9s %9s\n", "time_us", "vout", "vg", "ctrl", "o1", "mnx-mny", "pd-copy", "tail_na", "sinks", "steering", "pass_ua"
}

# wrdata writes each vector's time beside it, so the values sit in the even columns
NR > 1 && next_index <= count && $1 + 0 >= wanted[next_index] - 1e-9 {
  printf "%9.1f %7.4f %6.3f %6.3f %6.3f %8.1f %9.1f %8.1f %8.1f %9.1f %9.2f\n", $1 * 1e6, $2, $4, $6, $8, $10, $12, $14, $16, $18, $20
  next_index++
}

END {
  if (next_index <= count) {
    print "table.awk: the run ends before " wanted[next_index] " s" > "/dev/stderr"
    exit 1
  }
}
