# ----------------------------------------------------------------------------
# junction_csv.awk  Drain junction table from the three probe instances
# ----------------------------------------------------------------------------
# awk -v run=RUN -f sizing/csv.awk -f sizing/junction_csv.awk plan.txt junction.txt > TYPE_CORNER_junction.csv
#
# The kit's models set permod = 1, so pd includes the gate edge and BSIM4
# takes W of it at the gate-edge rate (cjswg) and pd - W at the field-side
# rate (cjsw). The probes share W and differ in one term each:
#   c0  ad = 0     pd = W          gate edge alone
#   c1  ad = A     pd = W          gate edge and area A
#   c2  ad = 0     pd = W + P      gate edge and field side P
# so cj_gate = c0 / W, cj_area = (c1 - c0) / A and cj_side = (c2 - c0) / P,
# and a drain of area AD and perimeter PD >= W has
#   AD cj_area + (PD - W) cj_side + W cj_gate.
# pd = W rather than 0 keeps pd - Weff just positive: below zero, ngspice's
# BSIM4 keeps the negative side term at zero and forward bias, and capbd
# came out negative at vr = 0.

# plan
FNR == NR {
    if ($1 == "reverse") {
        reverse_count = $2
        reverse_step = $3
    } else if ($1 == "probe") {
        probe_w = $2
        probe_area = $3
        probe_side = $4
    }
    next
}

FNR == 1 {
    if (reverse_count < 2 || probe_w <= 0 || probe_area <= 0 || probe_side <= 0) {
        fail("plan.txt lacks the reverse or probe line")
    }
    print "vr,cj_area,cj_side,cj_gate"
}

{
    if (NF != 4) {
        fail("junction.txt line " FNR " has " NF " fields, not 4")
    }
    for (field = 1; field <= NF; field++) {
        if (!number($field)) {
            fail("junction.txt line " FNR " field " field " is not a number: " $field)
        }
    }
    vr = (FNR - 1) * reverse_step
    if (FNR > reverse_count || magnitude(magnitude($1) - vr) > 1e-9) {
        fail("junction.txt line " FNR " is at vr " $1 ", not on the reverse-bias grid of plan.txt")
    }
    gate = $2 / probe_w
    area = ($3 - $2) / probe_area
    side = ($4 - $2) / probe_side
    if (gate <= 0 || area <= 0 || side <= 0) {
        fail("junction.txt line " FNR " gives a capacitance of zero or below")
    }
    printf "%.10g,%.6e,%.6e,%.6e\n", vr, area, side, gate
}

END {
    if (failed) {
        exit 1
    }
    if (FNR != reverse_count) {
        fail("junction.txt has " FNR " lines, not " reverse_count)
    }
}
