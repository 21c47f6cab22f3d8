#!/bin/bash
set -euo pipefail

# RECORDS
# Periods of PRBS7 are counted in 127 bits of 800 ps (101.6 ns).
case ${1:-} in
    settling)
        # 20 uApp for 2 ms, the DC loop started 3 uA above the input average
        options=(+ipp=20e-6 +start_offset=3e-6 +periods=20000)
        dark_periods=0 ;;
    acquisition)
        # C_I discharged and no light for 20 us, then 1 mApp to 20.3 ms
        dark_periods=197
        options=(+ipp=1e-3 +at_control=1 +start_control=0 +dark_periods=$dark_periods +periods=199803) ;;
    *)
        echo "usage: $0 settling|acquisition" >&2
        exit 2 ;;
esac
record=$1

cd "$(dirname "$0")/../.."
out=build/model_records
mkdir -p "$out"

for tool in verilator python3; do
    command -v "$tool" >/dev/null || { echo "model_records: $tool not found" >&2; exit 1; }
done

# SOURCES IN COMPILE ORDER
sources=(model/carlimo_params.sv)
for file in model/*.sv; do
    [ "$file" = model/carlimo_params.sv ] || sources+=("$file")
done
sources+=(rtl/test_sequencer.sv benches/model_records/tb_model_records.sv)

# BUILD
rm -rf "$out/obj_$record"
if ! verilator --binary --timing -j 2 -MAKEFLAGS OPT_FAST=-O3 -MAKEFLAGS OPT_GLOBAL=-O3 \
        --top-module tb_model_records --Mdir "$out/obj_$record" -o tb_model_records "${sources[@]}" \
        >"$out/$record.build.log" 2>&1; then
    cat "$out/$record.build.log" >&2
    echo "model_records: Verilator build failed" >&2
    exit 1
fi

# RUN
start=$(date +%s.%N)
status=0
"$out/obj_$record/tb_model_records" +record="$out/$record" "${options[@]}" >"$out/$record.log" 2>&1 || status=$?
finish=$(date +%s.%N)
if [ "$status" -ne 0 ] || ! grep -q "^$out/$record complete" "$out/$record.log"; then
    cat "$out/$record.log" >&2
    echo "model_records: $record did not run to its end (status $status)" >&2
    exit 1
fi

traffic_us=$(python3 -c "print($dark_periods * 127 * 800e-6)")
python3 benches/model_records/records.py "$record" "$out/$record.txt" --traffic-us "$traffic_us" \
    --table "$out/${record}_loop.txt" | tee "$out/$record.results"
wall=$(python3 -c "print(f'{$finish - $start:.0f}')")
echo "wall_time_s = $wall" | tee -a "$out/$record.results"
echo "Records in $out/$record.txt, one line for every pattern period."
