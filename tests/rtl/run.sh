#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl_tests"
mkdir -p "$out"

failed=0
for bench in "$root"/tests/rtl/tb_*.sv; do
    name=$(basename "$bench" .sv)
    if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/tests/rtl/include" -s "$name" -o "$out/$name.vvp" "$root"/rtl/*.sv "$root"/tests/rtl/models/*.sv "$root"/benches/loop/cosim_top.sv "$bench" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "FAIL $name (compile)"
        failed=1
        continue
    fi
    # each bench runs in a folder of its own, where it may write files
    mkdir -p "$out/$name"
    if (cd "$out/$name" && rm -f ./* && vvp -n "$out/$name.vvp") > "$out/$name.log" 2>&1 && grep -q "^PASS $name" "$out/$name.log"; then
        echo "PASS $name"
    else
        grep -E "FAIL|FATAL|ERROR" "$out/$name.log"
        echo "FAIL $name"
        failed=1
    fi
done

exit $failed
