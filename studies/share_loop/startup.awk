# A run that ngspice left with a status other than 0, or that stopped on too small a time step,
# gives no figure, only the reason.
function read_run(folder,    line, parts, status, finished) {
    delete value
    finished = (getline status < (folder "/status")) > 0 && status == 0
    close(folder "/status")
    while ((getline line < (folder "/run.out")) > 0) {
        if (split(line, parts, " ") == 3 && parts[2] == "=") value[parts[1]] = parts[3]
        if (line ~ /VOUT is outside 1.15 to 1.25 V at the end of the run/) value["failure"] = "outside at 50 us"
        if (match(line, /Timestep too small; time = [^,]*/))
            value["failure"] = "aborted at " substr(line, RSTART + 27, RLENGTH - 27) " s"
    }
    close(folder "/run.out")
    if (!finished && !("failure" in value)) value["failure"] = "failed"
    if (!("failure" in value) && !("settle_us" in value)) value["failure"] = "missing"
}

# RUNS
{
    variant = $1
    if (!(variant in seen)) {
        seen[variant] = 1
        order[++variants] = variant
    }
    read_run($3)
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
