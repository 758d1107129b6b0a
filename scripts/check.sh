#!/usr/bin/env bash
# Sagvane check
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0

# Check that the committed rnet schematic is the one its table types out
echo "== schematics"
fresh=$(mktemp -d)
cp cells/rnet.tcl "$fresh/"
if tclsh "$fresh/rnet.tcl" >/dev/null && cmp -s "$fresh/rnet.sch" cells/rnet.sch; then
    echo "rnet.sch matches cells/rnet.tcl"
    passed=$((passed + 1))
else
    echo "rnet.sch differs from cells/rnet.tcl, run make schematics"
    failed=$((failed + 1))
fi
rm -rf "$fresh"

# Count one step by the exit status of its command
step() {
    local name=$1
    shift
    if "$@"; then
        passed=$((passed + 1))
    else
        echo "$name failed"
        failed=$((failed + 1))
    fi
}

# Build every netlist from its schematic
echo "== build"
rm -rf build/netlist
step build make --no-print-directory netlists
rm -rf build/logic
step logic make --no-print-directory logic

# Harden the select logic, which the flow and logic testbenches read
rm -rf build/flow
step flow make --no-print-directory flow

# Compile the channel model
rm -rf build/model
step model make --no-print-directory model

# Draw every block's layout from its script
echo "== layout"
rm -rf build/gds
step layout make --no-print-directory layout

# Measure latch-up tie distance and wide-metal spacing on every drawn block
echo "== layout rules"
step "layout rules" "${PYTHON_EXE:-python3}" scripts/layout_rules.py build/gds/*.gds

# Run the measurement tests and count their cases
echo "== tcl tests"
tclsh tests/all.tcl | tee build/tcl.txt
status=${PIPESTATUS[0]}
totals=$(grep -E '^tcl: [0-9]+ passed, [0-9]+ failed$' build/tcl.txt | tail -n 1)
if [ -n "$totals" ]; then
    read -r cases_passed cases_failed <<<"$(echo "$totals" | sed -E 's/^tcl: ([0-9]+) passed, ([0-9]+) failed$/\1 \2/')"
    passed=$((passed + cases_passed))
    failed=$((failed + cases_failed))
else
    echo "tcl tests printed no totals"
    failed=$((failed + 1))
fi
if [ "$status" -ne 0 ] && [ "${cases_failed:-0}" -eq 0 ]; then
    echo "tcl tests exited $status"
    failed=$((failed + 1))
fi

# Run sign-off on each configuration
if [ "$#" -eq 0 ]; then
    echo "no sign-off configuration was given"
    failed=$((failed + 1))
fi
for config in "$@"; do
    echo "== signoff run $config"
    signoff run "$config" 2>&1 | tee "build/$(basename "$config" .toml).signoff.txt"
    status=${PIPESTATUS[0]}
    if [ "$status" -eq 0 ]; then
        passed=$((passed + 1))
    else
        echo "signoff run $config exited $status"
        failed=$((failed + 1))
    fi
done

# Print the open items
echo "== signoff/pending"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "signoff/pending is missing"
    failed=$((failed + 1))
fi

echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
