# ----------------------------------------------------------------------------
# csv.awk  Functions shared by the table writers of sweep.sh
# ----------------------------------------------------------------------------
# Loaded ahead of each writer: awk -f sizing/csv.awk -f sizing/WRITER.awk

function fail(message) {
    print "sweep " run ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/
}

function magnitude(value) {
    return value < 0 ? -value : value
}

BEGIN {
    OFS = ","
    if (run == "") {
        run = "(unnamed)"
    }
}
