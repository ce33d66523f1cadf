# A run that ngspice left with a status other than 0 keeps what it printed, with the reason in
# value["failure"]. A run that stopped on too small a time step, or a start-up still outside its
# window at 50 us, gives that reason even where ngspice ended with 0.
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
}
