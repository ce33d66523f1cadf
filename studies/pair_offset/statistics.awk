function add(name, value) {
    count[name] += 1
    sum[name] += value
    squares[name] += value * value
}

function sigma(name) {
    return sqrt((squares[name] - sum[name] * sum[name] / count[name]) / (count[name] - 1))
}

function magnitude(value) {
    return value < 0 ? -value : value
}

# OFFSET AND LOOP RESIDUAL
$1 == "offset_uv" {
    add("offset", $3)
    if (count["offset"] == 1 || $3 < lowest) lowest = $3
    if (count["offset"] == 1 || $3 > highest) highest = $3
}

$1 == "residual_pa" && magnitude($3) > worst_residual { worst_residual = magnitude($3) }

# DRAWN MISMATCH
# Each seed log prints MD1 before MD2, so the difference is taken on the MD2 line.
$1 == "delvto_md1_uv" { delvto_md1 = $3; add("delvto", $3) }
$1 == "delvto_md2_uv" { add("delvto", $3); add("delvto_difference", delvto_md1 - $3) }
$1 == "factuo_md1_ppm" { factuo_md1 = $3; add("factuo", $3) }
$1 == "factuo_md2_ppm" { add("factuo", $3); add("factuo_difference", factuo_md1 - $3) }
$1 ~ /^length_md[12]_nm$/ { add("length", $3) }

# SUMMARY
END {
    offset_sigma = sigma("offset")
    printf "samples = %d\n", count["offset"]
    printf "offset_mean_uv = %.1f\n", sum["offset"] / count["offset"]
    printf "offset_sigma_uv = %.1f\n", offset_sigma
    printf "offset_lowest_uv = %.1f\n", lowest
    printf "offset_highest_uv = %.1f\n", highest
    printf "vout_sigma_mv = %.3f\n", vout_per_input * offset_sigma / 1000
    printf "vout_worst_of_30_mv = %.2f\n", 2.5 * vout_per_input * offset_sigma / 1000
    printf "worst_residual_pa = %.3f\n", worst_residual
    printf "delvto_sigma_uv = %.1f\n", sigma("delvto")
    printf "delvto_difference_sigma_uv = %.1f\n", sigma("delvto_difference")
    printf "factuo_sigma_ppm = %.1f\n", sigma("factuo")
    printf "factuo_difference_sigma_ppm = %.1f\n", sigma("factuo_difference")
    printf "length_sigma_nm = %.3f\n", sigma("length")
}
