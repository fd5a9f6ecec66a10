#!/usr/bin/env bash
# run.sh: compile and run the cabimon_ctrl Icarus test benches; count PASS/FAIL lines.
# Run from the project root (make logic-test does). Exit status non-zero on any failure,
# on a bench that does not compile or run, or when no check ran.
set -u
ROOT=$(pwd)
OUT=${LOGIC_BUILD:-build/logic}
mkdir -p "$OUT"
passed=0
failed=0
for tb in tests/logic/tb_*.sv; do
    name=$(basename "$tb" .sv)
    if ! iverilog -g2012 -Wall -I tests/logic -s "$name" -o "$OUT/$name.vvp" "$tb" rtl/cabimon_ctrl.sv \
            > "$OUT/$name.compile.log" 2>&1; then
        cat "$OUT/$name.compile.log"
        echo "FAIL $name.compile"
        failed=$((failed + 1))
        continue
    fi
    vvp -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1
    rc=$?
    grep -E '^(PASS|FAIL|INFO) ' "$OUT/$name.log"
    p=$(grep -c '^PASS ' "$OUT/$name.log")
    f=$(grep -c '^FAIL ' "$OUT/$name.log")
    if [ "$rc" -ne 0 ] || [ "$p" -eq 0 ]; then
        echo "FAIL $name.run: vvp exit $rc, $p checks passed"
        f=$((f + 1))
    fi
    passed=$((passed + p))
    failed=$((failed + f))
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
