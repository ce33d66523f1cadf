# A run that ngspice left with a status other than 0 gives no values.
function read_run(folder, key,    line, parts, status, finished) {
    finished = (getline status < (folder "/status")) > 0 && status == 0
    close(folder "/status")
    if (!finished) return
    while ((getline line < (folder "/run.out")) > 0) {
        if (split(line, parts, " ") == 3 && parts[2] == "=" && parts[1] ~ /^(gain_db|dc_phase_deg|pm_deg)$/)
            value[key, parts[1]] = parts[3]
    }
    close(folder "/run.out")
}

function loop_gain(key) {
    if (!((key, "gain_db") in value) || !((key, "dc_phase_deg") in value)) return ""
    gain = 10 ^ (value[key, "gain_db"] / 20)
    return (value[key, "dc_phase_deg"] > 90 || value[key, "dc_phase_deg"] < -90) ? -gain : gain
}

# L from the complex T(0) and T_open(0), to check the reading by sign
function complex_share(closed_key, open_key,    ratio, turn) {
    ratio = 10 ^ ((value[open_key, "gain_db"] - value[closed_key, "gain_db"]) / 20)
    turn = (value[open_key, "dc_phase_deg"] - value[closed_key, "dc_phase_deg"]) * atan2(0, -1) / 180
    share_real = 1 - ratio * cos(turn)
    share_imaginary = -ratio * sin(turn)
}

# RUNS
{
    point = $1 " " $2 " " $3
    if (!(point in seen)) {
        seen[point] = 1
        order[++points] = point
    }
    if (!(($1, $4) in sample_seen)) {
        sample_seen[$1, $4] = 1
        if (first_variant == "") first_variant = $1
        if ($1 == first_variant) sample_list[++sample_count] = $4
    }
    read_run($6, point " " $4 " " $5)
}

# TABLE
END {
    printf "%-9s %4s %5s %7s %11s %11s %8s %7s %8s %8s %8s %8s\n", "variant", "VIN", "load", "sample", "T(0)",
        "T_open(0)", "L", "pm", "T ph", "To ph", "re L", "im L" > detail
    printf "%-9s %4s %5s %8s %8s %8s %8s %8s %9s %7s %6s\n", "variant", "VIN", "load", "L nom", "L min",
        "L max", "L mean", "L sd", "T(0)<0", "pm min", "failed"
    for (p = 1; p <= points; p++) {
        split(order[p], field, " ")
        count = 0; sum = 0; squares = 0; negative = 0; failed = 0; nominal = "-"; pm_least = ""
        for (s = 1; s <= sample_count; s++) {
            sample = sample_list[s]
            closed = loop_gain(order[p] " " sample " closed")
            opened = loop_gain(order[p] " " sample " open")
            pm_key = order[p] " " sample " closed"
            if (closed == "" || opened == "" || !((pm_key, "pm_deg") in value) || closed == 0) {
                failed++
                printf "%-9s %4s %5s %7s %11s\n", field[1], field[2], field[3], sample, "failed" > detail
                continue
            }
            share = 1 - opened / closed
            pm = value[pm_key, "pm_deg"]
            if (pm_least == "" || pm + 0 < pm_least + 0) pm_least = pm
            complex_share(order[p] " " sample " closed", order[p] " " sample " open")
            printf "%-9s %4s %5s %7s %11.4g %11.4g %8.3f %7.2f %8.1f %8.1f %8.3f %8.3f\n", field[1], field[2],
                field[3], sample, closed, opened, share, pm, value[pm_key, "dc_phase_deg"],
                value[order[p] " " sample " open", "dc_phase_deg"], share_real, share_imaginary > detail
            if (sample == "nominal") {
                nominal = sprintf("%.2f", share)
                continue
            }
            if (count == 0 || share < least) least = share
            if (count == 0 || share > most) most = share
            count++
            sum += share
            squares += share * share
            if (closed < 0) negative++
        }
        if (count > 1) {
            mean = sum / count
            deviation = sqrt((squares - sum * sum / count) / (count - 1))
            printf "%-9s %4s %5s %8s %8.2f %8.2f %8.2f %8.2f %3d of %2d %7.1f %6d\n", field[1], field[2],
                field[3], nominal, least, most, mean, deviation, negative, count, pm_least, failed
        } else {
            printf "%-9s %4s %5s %8s %8s %8s %8s %8s %9s %7s %6d\n", field[1], field[2], field[3], nominal,
                "-", "-", "-", "-", "-", "-", failed
        }
    }
    printf "%d runs in %d s\n", runs, seconds
}
