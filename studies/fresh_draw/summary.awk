function number(text) {
    return text ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/
}

function shown(bench, figure, value) {
    return sprintf(format[bench, figure], value) (unit[bench, figure] == "" ? "" : " " unit[bench, figure])
}

function load_text(name, value) {
    if (name == "") return "slow load ramp"
    if (name == "rload") { sub(/k$/, " kohm", value); return value " load" }
    if (value == "0") return "no load"
    sub(/u$/, " uA", value)
    sub(/m$/, " mA", value)
    return value
}

function worse(bench, figure, value, than) {
    if (direction[bench, figure] == "high") return value > than
    if (direction[bench, figure] == "far") return (value < 0 ? -value : value) > (than < 0 ? -than : than)
    return value < than
}

function outside(bench, figure, value) {
    if (!((bench, figure) in bound)) return 0
    if (sense[bench, figure] == "min") return value < bound[bench, figure]
    return value > bound[bench, figure]
}

function limit_text(bench, figure) {
    return (sense[bench, figure] == "min" ? "at least " : "at most ") bound[bench, figure] " " unit[bench, figure]
}

function row(bench, figure, value) {
    if (bench == "loop") return value == "0" ? "pm_noload_deg" : "pm_deg"
    return bench "_" figure
}

BEGIN {
    # FIGURES
    figures["loop"] = "pm_deg gain_db dc_phase_deg ugf_hz crossings phase_min_deg gain_margin_db"
    figures["load_ramp"] = "peak_v min_v"
    figures["startup"] = "peak_v settle_us"
    split("pm_deg deg %.1f low|gain_db dB %.1f low|dc_phase_deg deg %.3g far|ugf_hz Hz %.3g low|crossings - %d high|phase_min_deg deg %.1f low|gain_margin_db dB %.1f low", loop_rows, "|")
    for (i in loop_rows) {
        split(loop_rows[i], field, " ")
        unit["loop", field[1]] = field[2] == "-" ? "" : field[2]
        format["loop", field[1]] = field[3]
        direction["loop", field[1]] = field[4]
    }
    unit["load_ramp", "peak_v"] = unit["load_ramp", "min_v"] = unit["startup", "peak_v"] = "V"
    format["load_ramp", "peak_v"] = format["load_ramp", "min_v"] = format["startup", "peak_v"] = "%.4f"
    direction["load_ramp", "peak_v"] = direction["startup", "peak_v"] = "high"
    direction["load_ramp", "min_v"] = "low"
    unit["startup", "settle_us"] = "us"
    format["startup", "settle_us"] = "%.2f"
    direction["startup", "settle_us"] = "high"

    # LIMITS
    # From signoff/ldo.limits.toml, the _mc rows where there is one.
    bound["loop", "pm_deg"] = 45; sense["loop", "pm_deg"] = "min"
    bound["load_ramp", "peak_v"] = 1.25; sense["load_ramp", "peak_v"] = "max"
    bound["load_ramp", "min_v"] = 1.15; sense["load_ramp", "min_v"] = "min"
    bound["startup", "peak_v"] = 1.32; sense["startup", "peak_v"] = "max"
    bound["startup", "settle_us"] = 30; sense["startup", "settle_us"] = "max"
}

# POINTS
FNR == NR {
    points += 1
    point_bench[points] = $1
    point_vdd[points] = $2
    point_name[points] = $3
    point_value[points] = $4
    point_run[points] = $1 "_" $2 ($4 == "" ? "" : "_" $4)
    next
}

# RUN OUTPUT
{
    path = FILENAME
    sub(/\/[^\/]*$/, "", path)
    run = path
    sub(/^.*\//, "", run)
    sub(/\/[^\/]*$/, "", path)
    seed = path
    sub(/^.*seed_/, "", seed)
}

FILENAME ~ /\/status$/ { status[seed, run] = $1; next }

NF == 3 && $2 == "=" { reading[seed, run, $1] = $3 }

/^the loop has no gain margin/ { reading[seed, run, "gain_margin_db"] = "none" }

/^the loop gain never crosses unity|^VOUT is outside/ { reason[seed, run] = $0 }

function unread(seed, run, value) {
    if (!((seed, run) in status)) return "no figure (no run)"
    if (status[seed, run] != "0") return "no figure (ngspice ended with status " status[seed, run] (reason[seed, run] == "" ? "" : ", " reason[seed, run]) ")"
    if (value == "") return "no figure"
    return "garbled figure \"" value "\""
}

function where(q, seed) {
    return sprintf("at %s V, %s, sample %d (seed %d)", point_vdd[q], load_text(point_name[q], point_value[q]), seed - first + 1, seed)
}

END {
    # TABLE
    printf "%-20s %4s  %-16s %5s %11s %11s  %-18s %7s %7s\n", "FIGURE", "VDD", "CASE", "READ", "LEAST", "GREATEST", "WORST", "OUTSIDE", "MISSING"
    for (p = 1; p <= points; p++) {
        bench = point_bench[p]
        if (bench in listed) continue
        listed[bench] = 1
        count = split(figures[bench], names, " ")
        for (f = 1; f <= count; f++) {
            figure = names[f]
            limited = (bench, figure) in bound
            for (q = p; q <= points; q++) {
                if (point_bench[q] != bench) continue
                run = point_run[q]
                read = out = missing = none = 0
                least = greatest = worst = ""
                for (seed = first; seed < first + samples; seed++) {
                    ran = ((seed, run) in status) && status[seed, run] == "0"
                    value = reading[seed, run, figure]

                    # No gain margin
                    if (ran && value == "none") {
                        none += 1
                        continue
                    }

                    # Failed, missing or garbled
                    # A run that failed counts against its limited figures only, so that one
                    # failed loop run gives one line, not seven.
                    if (!ran || !number(value)) {
                        missing += 1
                        if (limited)
                            misses[++miss_count] = sprintf("draw:%s  %s against %s %s", row(bench, figure, point_value[q]), unread(seed, run, value), limit_text(bench, figure), where(q, seed))
                        else if (ran)
                            blanks[++blank_count] = sprintf("draw:%s.%s  %s %s", bench, figure, unread(seed, run, value), where(q, seed))
                        continue
                    }

                    # Read
                    value += 0
                    read += 1
                    if (least == "" || value < least) least = value
                    if (greatest == "" || value > greatest) greatest = value
                    if (worst == "" || worse(bench, figure, value, worst_value)) {
                        worst = seed
                        worst_value = value
                    }
                    if (outside(bench, figure, value)) {
                        out += 1
                        misses[++miss_count] = sprintf("draw:%s  %s against %s %s", row(bench, figure, point_value[q]), shown(bench, figure, value), limit_text(bench, figure), where(q, seed))
                    }
                }
                if (none > 0)
                    notes[++note_count] = sprintf("%s.%s at %s V, %s: %d of %d samples print that the phase never reaches -180 degrees above the crossing", bench, figure, point_vdd[q], load_text(point_name[q], point_value[q]), none, samples)
                printf "%-20s %4s  %-16s %5d %11s %11s  %-18s %7s %7d\n", bench "." figure, point_vdd[q], load_text(point_name[q], point_value[q]), read,
                    read ? sprintf(format[bench, figure], least) : "-",
                    read ? sprintf(format[bench, figure], greatest) : "-",
                    read ? sprintf("%d (seed %d)", worst - first + 1, worst) : "-",
                    limited ? out : "-", missing
            }
        }
    }
    printf "\n%d samples from seed %d. Limits: loop.pm_deg at least 45 deg, load_ramp.peak_v at most 1.25 V, load_ramp.min_v at least 1.15 V, startup.peak_v at most 1.32 V, startup.settle_us at most 30 us.\n", samples, first
    for (n = 1; n <= note_count; n++) print notes[n]

    # MISSES
    printf "\n%d points miss a limit\n", miss_count
    for (n = 1; n <= miss_count; n++) print misses[n]

    # FIGURES WITHOUT A LIMIT
    if (blank_count > 0) {
        printf "\n%d figures without a limit were not read\n", blank_count
        for (n = 1; n <= blank_count; n++) print blanks[n]
    }
}
