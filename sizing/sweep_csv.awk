# ----------------------------------------------------------------------------
# sweep_csv.awk  Device table from the wrdata output of one sweep
# ----------------------------------------------------------------------------
# awk -v run=RUN -f sizing/csv.awk -f sizing/sweep_csv.awk plan.txt sweep.txt > TYPE_CORNER.csv
#
# Capacitances in the table are the ones a node sees, so the overlap terms
# that BSIM4 lists apart from its intrinsic matrix are added back:
#   cgg_w = (cgg + cgso + cgdo + cgbo) / W
#   cgs_w = (-cgs + cgso) / W
#   cgd_w = (-cgd + cgdo) / W
#   cdd_w = (cdd + cgdo) / W
# The intrinsic cgs and cgd are off-diagonal entries of the charge matrix
# and come out negative, so they are negated rather than taken as magnitudes.
# cdd_w holds no junction part, which the junction table gives.
#
# isub_w is the impact-ionization current from drain to body. It is left
# out of id_w and vea, which are the channel's, and the reader adds it and
# its slope in vds to the drain. In the thick-oxide pfet it reaches several
# percent of the drain current above 2.5 V, hot and fast.
#
# Rows under the floor current of plan.txt are left out. The floor lies a
# decade under the lowest current the reader looks up, so that every lookup
# still finds a row on each side.

# plan
FNR == NR {
    if ($1 == "gate") {
        gate_count = $2
        gate_step = $3
    } else if ($1 == "floor") {
        current_floor = $2
    } else if ($1 == "quantities") {
        for (field = 2; field <= NF; field++) {
            column[$field] = field - 1
        }
        quantity_count = NF - 1
    } else if ($1 == "instance") {
        instance_count++
        length_of[instance_count] = $2
        width_of[instance_count] = $3
    } else if ($1 == "bias") {
        bias_count++
        vsb_of[bias_count] = $2
        vds_of[bias_count] = $3
    }
    next
}

FNR == 1 {
    if (gate_count < 2 || current_floor <= 0 || instance_count < 1 || bias_count < 1 || quantity_count < 1) {
        fail("plan.txt lacks the gate, floor, instance, bias or quantity lines")
    }
    split("id gm gmbs gds vth cgg cgs cgd cdd cgso cgdo cgbo isub", needed, " ")
    for (item in needed) {
        if (!(needed[item] in column)) {
            fail("plan.txt has no quantity " needed[item])
        }
    }
    print "l,wf,vsb,vds,vgs,id_w,gm_id,gmb_id,vea,cgg_w,cgs_w,cgd_w,cdd_w,vth,isub_w"
    fields = 1 + instance_count * quantity_count
}

# sweep rows, gate_count rows for each bias in plan order
{
    if (NF != fields) {
        fail("sweep.txt line " FNR " has " NF " fields, not " fields)
    }
    for (field = 1; field <= NF; field++) {
        if (!number($field)) {
            fail("sweep.txt line " FNR " field " field " is not a number: " $field)
        }
    }

    bias = int((FNR - 1) / gate_count) + 1
    step = (FNR - 1) % gate_count
    if (bias > bias_count) {
        fail("sweep.txt has more than " bias_count * gate_count " lines")
    }
    vgs = step * gate_step
    if (magnitude(magnitude($1) - vgs) > 1e-9) {
        fail("sweep.txt line " FNR " is at vgs " $1 ", not " vgs)
    }

    for (instance = 1; instance <= instance_count; instance++) {
        base = 1 + (instance - 1) * quantity_count
        w = width_of[instance]
        id = magnitude($(base + column["id"]))
        gds = $(base + column["gds"])
        if (id == 0 || gds == 0) {
            fail("sweep.txt line " FNR " instance " instance " has zero id or gds")
        }
        cgso = $(base + column["cgso"])
        cgdo = $(base + column["cgdo"])
        if (id / w < current_floor) {
            row[instance, step] = ""
            continue
        }
        row[instance, step] = sprintf("%s,%s,%s,%s,%.10g,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e",
            length_of[instance], width_of[instance], vsb_of[bias], vds_of[bias], vgs,
            id / w,
            $(base + column["gm"]) / id,
            $(base + column["gmbs"]) / id,
            id / gds,
            ($(base + column["cgg"]) + cgso + cgdo + $(base + column["cgbo"])) / w,
            (cgso - $(base + column["cgs"])) / w,
            (cgdo - $(base + column["cgd"])) / w,
            ($(base + column["cdd"]) + cgdo) / w,
            magnitude($(base + column["vth"])),
            magnitude($(base + column["isub"])) / w)
    }

    # a bias is complete: one block per instance
    if (step == gate_count - 1) {
        for (instance = 1; instance <= instance_count; instance++) {
            for (point = 0; point < gate_count; point++) {
                if (row[instance, point] != "") {
                    print row[instance, point]
                }
            }
        }
    }
}

END {
    if (failed) {
        exit 1
    }
    if (FNR != bias_count * gate_count) {
        fail("sweep.txt has " FNR " lines, not " bias_count * gate_count)
    }
}
