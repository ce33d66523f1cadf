# A start-up that printed no settling time gives no figure either.
function read_startup(folder) {
    read_run(folder)
    if (!("failure" in value) && !("settle_us" in value)) value["failure"] = "missing"
}

# RUNS
{
    variant = $1
    if (!(variant in seen)) {
        seen[variant] = 1
        order[++variants] = variant
    }
    read_startup($3)
    if ("failure" in value) {
        failed[variant]++
        printf "%-9s %3s %s\n", variant, $2, value["failure"] > detail
        next
    }
    settle = value["settle_us"] + 0
    if (!(variant in least) || settle < least[variant]) least[variant] = settle
    if (!(variant in most) || settle > most[variant]) most[variant] = settle
    if (settle > 30) over[variant]++
    printf "%-9s %3s settle %7.2f us peak %7.4f V\n", variant, $2, settle,
        ("peak_v" in value) ? value["peak_v"] : "-" > detail
}

# TABLE
END {
    printf "Start-up at 1.5 V into 24 kohm, settling into 1.15 to 1.25 V\n"
    printf "%-9s %9s %9s %8s %6s\n", "variant", "least us", "most us", "over 30", "failed"
    for (v = 1; v <= variants; v++) {
        variant = order[v]
        printf "%-9s %9s %9s %8d %6d\n", variant,
            (variant in least) ? sprintf("%.2f", least[variant]) : "-",
            (variant in most) ? sprintf("%.2f", most[variant]) : "-", over[variant], failed[variant]
    }
    printf "%d runs in %d s\n", runs, seconds
}
