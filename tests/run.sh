#!/usr/bin/env bash
# unit tests, then the sign-off run; the last line is the tally
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0

tally() {
    local name=$1 log=$2 status=$3 total pass fail
    if line=$(grep -E '^.*Total[[:space:]]+[0-9]+[[:space:]]+Passed[[:space:]]+[0-9]+' "$log" | tail -n 1) && [ -n "$line" ]; then
        pass=$(sed -E 's/.*Passed[[:space:]]+([0-9]+).*/\1/' <<< "$line")
        fail=$(sed -E 's/.*Failed[[:space:]]+([0-9]+).*/\1/' <<< "$line")
    elif line=$(grep -E '^Ran [0-9]+ tests?' "$log" | tail -n 1) && [ -n "$line" ]; then
        total=$(sed -E 's/^Ran ([0-9]+).*/\1/' <<< "$line")
        fail=0
        # an expected failure is a listed miss, not a failure
        for kind in failures errors unexpected\ successes; do
            count=$(grep -oE "[(,] ?$kind=[0-9]+" "$log" | tail -n 1 | cut -d= -f2)
            fail=$((fail + ${count:-0}))
        done
        pass=$((total - fail))
    else
        pass=0
        fail=1
        echo "$name: no tally in $log"
    fi
    if [ "$status" -ne 0 ] && [ "$fail" -eq 0 ]; then
        fail=1
        echo "$name: exit status $status"
    fi
    if [ "$pass" -eq 0 ] && [ "$fail" -eq 0 ]; then
        fail=1
        echo "$name: ran no test"
    fi
    echo "$name: $pass passed, $fail failed"
    passed=$((passed + pass))
    failed=$((failed + fail))
}

run() {
    local name=$1
    shift
    local log=build/tests/$name.txt
    "$@" > "$log" 2>&1 </dev/null
    local status=$?
    cat "$log"
    tally "$name" "$log" "$status"
}

magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
run tclsh tclsh tests/tcl/run_tclsh.tcl
run magic magic -dnull -noconsole -rcfile "$magicrc" tests/tcl/all.tcl
run python python3 -m unittest discover -s tests/python -v

if [ "${1:-}" = --no-signoff ]; then
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
    exit
fi

signoff run signoff/tvc.toml 2>&1 | tee build/tests/signoff.txt
if [ "${PIPESTATUS[0]}" -eq 0 ] && tail -n 1 build/tests/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)'; then
    echo "signoff: 1 passed, 0 failed"
    passed=$((passed + 1))
else
    echo "signoff: 0 passed, 1 failed"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
