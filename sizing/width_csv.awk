# ----------------------------------------------------------------------------
# width_csv.awk  Threshold shift with total width
# ----------------------------------------------------------------------------
# awk -v run=RUN -f sizing/csv.awk -f sizing/width_csv.awk plan.txt width.txt > TYPE_CORNER_width.csv
#
# dvth is the threshold magnitude of a device of total width w, drawn as
# 1 um fingers, less that of a single 1 um finger of the same length.

# plan
FNR == NR {
    if ($1 == "width") {
        count++
        length_of[count] = $2
        width_of[count] = $3
    }
    next
}

{
    lines++
    if (lines > 1) {
        fail("width.txt has more than one line")
    }
    if (count < 2 || NF != count + 1) {
        fail("width.txt has " NF " fields, not " count + 1)
    }
    for (field = 1; field <= NF; field++) {
        if (!number($field)) {
            fail("width.txt field " field " is not a number: " $field)
        }
    }
    for (probe = 1; probe <= count; probe++) {
        vth[probe] = magnitude($(probe + 1))
        if (width_of[probe] == 1) {
            single[length_of[probe]] = vth[probe]
        }
    }
    print "l,w,dvth"
    for (probe = 1; probe <= count; probe++) {
        if (!(length_of[probe] in single)) {
            fail("width.txt has no single finger at l=" length_of[probe])
        }
        printf "%s,%s,%.6e\n", length_of[probe], width_of[probe], vth[probe] - single[length_of[probe]]
    }
}

END {
    if (failed) {
        exit 1
    }
    if (lines != 1) {
        fail("width.txt has " lines + 0 " lines, not 1")
    }
}
