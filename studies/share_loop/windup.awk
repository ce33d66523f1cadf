function span(name, key, x) {
    if (!((name, key, "least") in range) || x < range[name, key, "least"]) range[name, key, "least"] = x
    if (!((name, key, "most") in range) || x > range[name, key, "most"]) range[name, key, "most"] = x
}

function shown(name, key, format) {
    if (!((name, key, "least") in range)) return sprintf("%15s", "-")
    return sprintf("%7" format " %7" format, range[name, key, "least"], range[name, key, "most"])
}

# RUNS
{
    key = $1 " " $2
    if (!(key in seen)) {
        seen[key] = 1
        order[++points] = key
    }
    read_run($5)
    if ($4 == "op") {
        complete = 1
        for (n = split("vout_0 mnx_0 ctrl_0 o1_0 vout_1m mnx_1m ctrl_1m o1_1m", name, " "); n > 0; n--)
            if (!(name[n] in value)) complete = 0
        if (!complete || "failure" in value) {
            op_failed[key]++
            printf "%-9s %4s %3s operating points %s\n", $1, $2, $3,
                ("failure" in value) ? value["failure"] : "missing" > detail
            next
        }
        if (value["mnx_0"] < 5e-9) wound[key, "0"]++
        if (value["mnx_1m"] < 5e-9) wound[key, "1m"]++
        span("ctrl", key, value["ctrl_1m"])
        span("o1", key, value["o1_1m"])
        span("vout", key, value["vout_0"])
        printf "%-9s %4s %3s MNX %9.3g %9.3g A CTRL %6.3f %6.3f V O1 %6.3f %6.3f V VOUT %7.4f %7.4f V\n",
            $1, $2, $3, value["mnx_0"], value["mnx_1m"], value["ctrl_0"], value["ctrl_1m"], value["o1_0"],
            value["o1_1m"], value["vout_0"], value["vout_1m"] > detail
    }
    if ($4 == "ramp") {
        if (!("peak_v" in value) || !("min_v" in value) || "failure" in value) {
            ramp_failed[key]++
            printf "%-9s %4s %3s ramp %s, printed peak %s min %s V\n", $1, $2, $3,
                ("failure" in value) ? value["failure"] : "missing",
                ("peak_v" in value) ? value["peak_v"] : "-", ("min_v" in value) ? value["min_v"] : "-" > detail
            next
        }
        span("peak", key, value["peak_v"])
        span("min", key, value["min_v"])
        if (value["peak_v"] > 1.25 || value["min_v"] < 1.15) outside[key]++
        printf "%-9s %4s %3s ramp peak %7.4f min %7.4f V\n", $1, $2, $3, value["peak_v"], value["min_v"] > detail
    }
}

# TABLES
END {
    printf "Operating points, MNX under 5 nA, CTRL and O1 at 1 mA, VOUT with no load\n"
    printf "%-9s %4s %6s %6s %15s %15s %15s %6s\n", "variant", "VIN", "MNX 0", "MNX 1m", "CTRL V",
        "O1 V", "VOUT V", "failed"
    for (p = 1; p <= points; p++) {
        key = order[p]
        split(key, field, " ")
        printf "%-9s %4s %6d %6d %s %s %s %6d\n", field[1], field[2], wound[key, "0"], wound[key, "1m"],
            shown("ctrl", key, ".3f"), shown("o1", key, ".3f"), shown("vout", key, ".4f"), op_failed[key]
    }
    printf "\nSlow load ramp, outside 1.15 to 1.25 V\n"
    printf "%-9s %4s %8s %8s %8s %6s\n", "variant", "VIN", "peak V", "min V", "outside", "failed"
    for (p = 1; p <= points; p++) {
        key = order[p]
        split(key, field, " ")
        printf "%-9s %4s %8s %8s %8d %6d\n", field[1], field[2],
            ((("peak", key, "most") in range) ? sprintf("%.4f", range["peak", key, "most"]) : "-"),
            ((("min", key, "least") in range) ? sprintf("%.4f", range["min", key, "least"]) : "-"),
            outside[key], ramp_failed[key]
    }
    printf "%d runs in %d s\n", runs, seconds
}
