#!/usr/bin/env bash
# CPU time of each bench at tt, one signoff sim each, without mismatch samples.
# Usage: tools/bench_cpu.sh OUTFOLDER BENCH...   (JOBS=N runs N benches at once, 2 by default)
# Prints one line a bench: name, user+system CPU seconds of signoff and its ngspice children.
set -uo pipefail
out=$1; shift
jobs=${JOBS:-2}
mkdir -p "$out"
for bench in "$@"; do
  # wait for a free slot
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
  (
    TIMEFORMAT="%U %S"
    { time signoff sim signoff/seaquad.toml "$bench" --corner tt --samples 0 --out "$out/$bench" \
        > "$out/$bench.log" 2>&1; } 2> "$out/$bench.time"
    read -r user system < "$out/$bench.time"
    python3 -c "import sys; print(sys.argv[1], round(float(sys.argv[2]) + float(sys.argv[3])))" "$bench" "$user" "$system"
  ) &
done
wait
