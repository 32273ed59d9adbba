#!/usr/bin/env bash
set -u -o pipefail
cd "$(dirname "$0")/.."

signoff=${SIGNOFF:-signoff}
config=bench/crossings.toml
corners=ff_hot_lowv,ss_bcs,ff_wcs,tt_lowv,tt_highv
out=build/crossings/run
jobs=${JOBS:-2}

mkdir -p "$out"
date -u '+%Y-%m-%d %H:%M UTC' > "$out/stamp.txt"

# SHORTEST BENCH OF EACH BLOCK
# trim: if_stage and trim_dac; stability: the IF loops; startup: bias and lo_bias; mixer: quad, out_pair and tank
# Every deck includes the whole circuit, so its files are stamped before each bench.
status=0
for bench in trim stability startup mixer; do
    echo "== $bench" >> "$out/stamp.txt"
    md5sum circuit/*.sp >> "$out/stamp.txt"
    echo "== $bench at $corners"
    "$signoff" sim "$config" "$bench" --corner "$corners" --samples 0 --out "$out/$bench" -j "$jobs" 2>&1 | tee "$out/$bench.log" || status=1
done
exit $status
