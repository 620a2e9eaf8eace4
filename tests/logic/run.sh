#!/usr/bin/env bash
# Run the logic benches and add up their figures
set -u -o pipefail

folder=$1
shift
status=0
failures=0
unknown_outputs=0
unknown_reported=0

for bench in "$@"; do
    log="$folder/$bench.log"

    # Run one bench
    echo "running $bench"
    if ! vvp -n "$folder/$bench.vvp" | tee "$log"; then
        echo "$bench: vvp failed"
        status=1
        continue
    fi

    # Read its tally
    # A bench that stops before its last lines prints no tally, and then
    # no figure may be printed at all.
    if [ "$(grep -c '^tally failures [0-9][0-9]*$' "$log")" -ne 1 ]; then
        echo "$bench: no single failure tally in $log"
        status=1
        continue
    fi
    failures=$((failures + $(awk '$1 == "tally" && $2 == "failures" {print $3}' "$log")))
    if grep -q '^tally unknown_outputs [0-9][0-9]*$' "$log"; then
        unknown_outputs=$((unknown_outputs + $(awk '$1 == "tally" && $2 == "unknown_outputs" {print $3}' "$log")))
        unknown_reported=1
    fi
done

# Print the figures once every bench has finished
if [ "$status" -ne 0 ]; then
    echo "the logic benches did not all finish"
    exit 1
fi
echo "failures = $failures"
if [ "$unknown_reported" -eq 1 ]; then
    echo "unknown_outputs = $unknown_outputs"
fi
