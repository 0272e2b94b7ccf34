#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")"
run=../../build/cost
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp dcvsl_transient.sp "$run/"
sed -i 's|\.\./\.\./build/extracted|../extracted|' "$run/dcvsl_transient.sp"
cd "$run"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
for i in 1 2 3; do
    /usr/bin/time -f "wall %e s, peak %M kB" ngspice -b dcvsl_transient.sp 2>&1 | grep -E "t_eval|wall|rror" || true
done
