#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# signoff_stub.sh  Stand-in for signoff sim in the acceptance check tests
# ----------------------------------------------------------------------------
# Prints $SIGNOFF_STUB/BENCH.out and exits with the status held in
# $SIGNOFF_STUB/BENCH.status. Each call is added to $SIGNOFF_STUB/calls.log.
set -u
echo "$*" >> "$SIGNOFF_STUB/calls.log"
if [ "${1:-}" != sim ] || [ $# -lt 3 ]; then
    echo "signoff_stub.sh: not a sim call: $*" >&2
    exit 2
fi
bench=$3
cat "$SIGNOFF_STUB/$bench.out" || exit 2
exit "$(cat "$SIGNOFF_STUB/$bench.status")"
