#!/bin/bash
set -euo pipefail

out=build/rtl/seq_reset
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "seq_reset: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -Wall -o "$out/tb_seq_reset.vvp" -s tb_seq_reset \
    rtl/test_sequencer.sv benches/seq_reset/tb_seq_reset.sv

# vvp can stop early with status 0, so the closing line is required as well
status=0
vvp -n "$out/tb_seq_reset.vvp" >"$out/vvp.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || ! grep -q '^seq_reset complete' "$out/vvp.log"; then
    sed 's/ = /: /' "$out/vvp.log" >&2
    echo "seq_reset: simulation failed (status $status)" >&2
    exit 1
fi

figures=$(grep -E '^(unknown_outputs|test_outputs_high_idle) = [0-9]+$' "$out/vvp.log" || true)
if [ "$(wc -l <<<"$figures")" -ne 2 ]; then
    echo "seq_reset: figures missing from $out/vvp.log" >&2
    exit 1
fi
echo "$figures"
