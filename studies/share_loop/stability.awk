# A run that ngspice left with a status other than 0 gives no values, only the reason.
function read_run(folder,    line, parts, status, finished, aborted) {
    delete value
    finished = (getline status < (folder "/status")) > 0 && status == 0
    close(folder "/status")
    while ((getline line < (folder "/run.out")) > 0) {
        if (split(line, parts, " ") == 3 && parts[2] == "=") value[parts[1]] = parts[3]
        if (line ~ /Timestep too small/) aborted = 1
    }
    close(folder "/run.out")
    if (!finished) {
        delete value
        value["failure"] = aborted ? "aborted" : "failed"
    }
}

function magnitude(x) {
    return x < 0 ? -x : x
}

# A check holds its worst difference in volts. A run that did not give its values breaks the
# check for the sample, with the reason shown in its place.
function worse(name, key, difference) {
    if (!((name, key) in broken) && (!((name, key) in worst) || difference > worst[name, key]))
        worst[name, key] = difference
}

function break_check(name, key, reason) {
    if (!((name, key) in broken)) broken[name, key] = reason
    delete worst[name, key]
}

function failure() {
    return ("failure" in value) ? value["failure"] : "missing"
}

function sweep(name, key, points) {
    if (value[name "_points_up"] == points && value[name "_points_down"] == points && (name "_gap") in value)
        worse(name, key, value[name "_gap"])
    else
        break_check(name, key, failure())
}

function shown(name, key) {
    if ((name, key) in worst) return sprintf("%8.3f", 1000 * worst[name, key])
    if ((name, key) in broken) return sprintf("%8s", broken[name, key])
    return sprintf("%8s", "missing")
}

# RUNS
# A sample is named by its variant and its seed.
{
    sample = $1 " " $2
    if (!(sample in seen)) {
        seen[sample] = 1
        order[++samples] = sample
    }
    if (!($1 in variant_seen)) {
        variant_seen[$1] = 1
        variant_order[++variants] = $1
    }
    read_run($5)
    if ($3 == "load_sweep") sweep("load", sample, 101)
    if ($3 == "point") {
        sweep("vin", sample " " $4, 181)
        if ("vout_op" in value) vout_op[sample, $4] = value["vout_op"]
    }
    if ($3 == "start") {
        key = sample " " $4
        start = $1 " " $4 " " $6 " " $7
        if (!(start in start_seen)) {
            start_seen[start] = 1
            start_order[++starts] = start
        }
        lost[start]++
        if (!("vout_op" in value) || !("vout_9u" in value) || !("held" in value) || !("vout_2900u" in value) ||
            !("vout_3000u" in value)) {
            break_check("start", key, failure())
            next
        }
        # The transient must start from the operating point that its end is compared with. Its own
        # operating point came out up to 45 mV away in VOUT when the hold was on during source
        # stepping, and the control section then took longer than the run to come back.
        if (magnitude(value["vout_9u"] - value["vout_op"]) > 1e-4) {
            break_check("start", key, "off op")
            next
        }
        # The hold must have taken its node to the level
        if (magnitude(value["held"] - $7) > 0.1) {
            break_check("start", key, "not held")
            next
        }
        lost[start]--
        ended = value["vout_3000u"] - value["vout_op"]
        if (!(start in low) || ended < low[start]) low[start] = ended
        if (!(start in high) || ended > high[start]) high[start] = ended
        if (magnitude(ended) <= 1e-3) within[start]++
        else outside[start]++
        worse("start", key, magnitude(ended))
        worse("drift", sample, magnitude(value["vout_3000u"] - value["vout_2900u"]))
    }
}

# TABLE
END {
    printf "%-9s %6s %8s %8s %8s %8s %8s %8s %8s %8s %6s\n", "", "", "VOUT op", "VOUT op", "start", "start",
        "load", "VIN", "VIN", "drift", ""
    printf "%-9s %6s %8s %8s %8s %8s %8s %8s %8s %8s %6s\n", "variant", "sample", "50u V", "1m V", "50u mV",
        "1m mV", "mV", "50u mV", "1m mV", "mV", "result"
    checks = split("start 50u,start 1m,load,vin 50u,vin 1m", check, ",")
    for (s = 1; s <= samples; s++) {
        sample = order[s]
        split(sample, name, " ")
        result = "pass"
        for (c = 1; c <= checks; c++) {
            split(check[c], part, " ")
            key = (part[1] == "load") ? sample : sample " " part[2]
            if (!((part[1], key) in worst) || worst[part[1], key] > 1e-3) result = "fail"
        }
        counted[name[1]]++
        if (result == "fail") failing[name[1]]++
        printf "%-9s %6s %8s %8s %s %s %s %s %s %s %6s\n", name[1], name[2],
            ((sample, "50u") in vout_op) ? sprintf("%.4f", vout_op[sample, "50u"]) : "missing",
            ((sample, "1m") in vout_op) ? sprintf("%.4f", vout_op[sample, "1m"]) : "missing",
            shown("start", sample " 50u"), shown("start", sample " 1m"), shown("load", sample),
            shown("vin", sample " 50u"), shown("vin", sample " 1m"), shown("drift", sample), result
    }
    for (v = 1; v <= variants; v++)
        printf "%s: %d of %d samples fail\n", variant_order[v], failing[variant_order[v]], counted[variant_order[v]]
    printf "\nForced starts, VOUT at 3 ms less VOUT of the operating point\n"
    printf "%-9s %5s %9s %7s %7s %8s %7s %9s %9s\n", "variant", "load", "node", "held at", "within", "outside",
        "failed", "least mV", "most mV"
    for (s = 1; s <= starts; s++) {
        split(start_order[s], part, " ")
        printf "%-9s %5s %9s %7s %7d %8d %7d %s %s\n", part[1], part[2], part[3], part[4], within[start_order[s]],
            outside[start_order[s]], lost[start_order[s]],
            (start_order[s] in low) ? sprintf("%9.1f", 1000 * low[start_order[s]]) : sprintf("%9s", "-"),
            (start_order[s] in high) ? sprintf("%9.1f", 1000 * high[start_order[s]]) : sprintf("%9s", "-")
    }
    printf "%d runs in %d s\n", runs, seconds
}
