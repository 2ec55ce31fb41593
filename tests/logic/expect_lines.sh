#!/bin/sh
# Checks that a run log holds each expected "name = value" line exactly.
# Usage: expect_lines.sh LOG "name = value" ...

log=$1
shift
passed=0
failed=0

if [ ! -s "$log" ]; then
    echo "FAIL log $log is missing or empty"
    failed=1
fi

for line in "$@"; do
    if [ -s "$log" ] && grep -qxF "$line" "$log"; then
        echo "PASS $line"
        passed=$((passed + 1))
    else
        found=$(grep -m1 "^${line%% = *} = " "$log" 2>/dev/null)
        echo "FAIL $line (found: ${found:-nothing})"
        failed=$((failed + 1))
    fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
