#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_loopgain.sh  Loop-probe comparison of aartil_ota at two corners
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
checks=$root/benches/checks
: "${PDK_ROOT:?PDK_ROOT is not set}"
export OMP_NUM_THREADS=1

[ -s "$root/build/netlist/aartil_ota.spice" ] || {
    echo "run_loopgain.sh: build/netlist/aartil_ota.spice is missing" >&2
    exit 1
}

failures=0
for corner in tt ss_3v0_m40; do
    run=$root/build/checks/loopgain/$corner
    rm -rf "$run"
    mkdir -p "$run"

    # The kit needs the hsa compatibility mode, which ngspice reads only from
    # .spiceinit, before the deck.
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"

    (cd "$run" && ngspice -b "$checks/loopgain_$corner.spice" > run.log 2>&1)
    if grep -qi 'error' "$run/run.log"; then
        echo "run_loopgain.sh: ngspice error at $corner, see $run/run.log" >&2
        exit 1
    fi

    echo "corner $corner"
    grep -E '^[a-z0-9_]+_(ugf_mhz|pm_deg) = ' "$run/run.log"

    # injection against the two-replica open loop
    awk -v corner="$corner" '
        $2 == "=" { value[$1] = $3 }
        END {
            difference = value["injection_pm_deg"] - value["replica2_pm_deg"]
            if (difference < 0) difference = -difference
            ratio = value["injection_ugf_mhz"] / value["replica2_ugf_mhz"] - 1
            if (ratio < 0) ratio = -ratio
            if (difference <= 0.5 && ratio <= 0.01) print "ok injection_" corner
            else { print "FAIL injection_" corner; exit 1 }
        }' "$run/run.log" || failures=$((failures + 1))
done

[ "$failures" -eq 0 ]
