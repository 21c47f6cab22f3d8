#!/bin/bash
set -euo pipefail

usage() {
    echo "usage: $0 [--only icarus|verilator]" >&2
    exit 2
}

simulators="icarus verilator"
case $# in
    0) ;;
    2) [ "$1" = --only ] || usage
       case $2 in icarus|verilator) simulators=$2 ;; *) usage ;; esac ;;
    *) usage ;;
esac

cd "$(dirname "$0")/../.."
out=build/seq_bench
rm -rf "$out"
mkdir -p "$out"

tools=verilator
if [[ $simulators == *icarus* ]]; then
    tools+=" iverilog vvp"
fi
for tool in $tools; do
    command -v "$tool" >/dev/null || { echo "seq_bench: $tool not found" >&2; exit 1; }
done

# SOURCES IN COMPILE ORDER
design=(model/carlimo_params.sv)
for file in model/*.sv; do
    [ "$file" = model/carlimo_params.sv ] || design+=("$file")
done
design+=(rtl/test_sequencer.sv)
sources=("${design[@]}" benches/seq_bench/tb_seq_bench.sv)

# LINT
# Each warning counts as one failure, so the simulations still run and a
# single pass shows every problem. An error stops the script.
lint_warnings=0
lint() {
    local name=$1 top=$2
    shift 2
    local status=0
    verilator --lint-only -Wall -Wno-fatal --timing --top-module "$top" "$@" >"$out/lint_$name.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ] || grep -q '^%Error' "$out/lint_$name.log"; then
        cat "$out/lint_$name.log" >&2
        echo "seq_bench: Verilator lint of $name failed (status $status)" >&2
        exit 1
    fi
    local count
    count=$(grep -c '^%Warning' "$out/lint_$name.log" || true)
    if [ "$count" -gt 0 ]; then
        grep '^%Warning' "$out/lint_$name.log" | sed "s/^/lint $name: /" >&2
    fi
    lint_warnings=$((lint_warnings + count))
}

lint model carlimo "${design[@]}"
lint bench tb_seq_bench "${sources[@]}"

# SIMULATIONS
# Icarus runs in the background while Verilator builds and runs.
run_icarus() {
    iverilog -g2012 -Wall -o "$out/icarus/tb_seq_bench.vvp" -s tb_seq_bench "${sources[@]}" \
        >"$out/icarus/build.log" 2>&1 || return 1
    vvp -n "$out/icarus/tb_seq_bench.vvp" >"$out/icarus/sim.log" 2>&1
}

# Verilator builds with two jobs when it runs alone.
jobs=1
if [ "$simulators" = verilator ]; then
    jobs=2
fi

run_verilator() {
    verilator --binary --timing -Wno-fatal -j "$jobs" --top-module tb_seq_bench --Mdir "$out/verilator/obj" \
        -o tb_seq_bench "${sources[@]}" >"$out/verilator/build.log" 2>&1 || return 1
    "$out/verilator/obj/tb_seq_bench" >"$out/verilator/sim.log" 2>&1
}

declare -A status
for simulator in $simulators; do
    mkdir -p "$out/$simulator"
done
if [[ $simulators == *icarus* ]]; then
    run_icarus &
    icarus_job=$!
fi
if [[ $simulators == *verilator* ]]; then
    status[verilator]=0
    run_verilator || status[verilator]=$?
fi
if [[ $simulators == *icarus* ]]; then
    status[icarus]=0
    wait "$icarus_job" || status[icarus]=$?
fi

# RESULTS
# A simulator that stops with status 0 still has to print its closing line
# and its failure count.
total=$lint_warnings
broken=0
for simulator in $simulators; do
    log=$out/$simulator/sim.log
    if [ "${status[$simulator]}" -ne 0 ] || ! grep -q '^seq_bench complete' "$log" 2>/dev/null; then
        cat "$out/$simulator/build.log" "$log" 2>/dev/null | sed 's/ = /: /' | tail -40 >&2
        echo "seq_bench: $simulator did not run to its end (status ${status[$simulator]})" >&2
        broken=1
        continue
    fi
    count=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$log")
    checks=$(sed -n 's/^checks = \([0-9]\+\)$/\1/p' "$log")
    if [ -z "$count" ] || [ -z "$checks" ]; then
        echo "seq_bench: figures missing from $log" >&2
        broken=1
        continue
    fi
    grep '^FAIL' "$log" | sed "s/^FAIL /$simulator: /" >&2 || true
    echo "$simulator: $checks checks, $count failed"
    total=$((total + count))
done
[ "$broken" -eq 0 ] || exit 1

echo "lint: $lint_warnings warnings"
echo "failures = $total"
