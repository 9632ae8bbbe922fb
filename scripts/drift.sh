#!/usr/bin/env bash
# Swing drift with the code held across temperature
set -euo pipefail
config=signoff/prescaler.toml

# trim and read at the cold end, then trim at the cold end and read at 85 C (the swing bench's
# read_temp, as the rows drift_low and drift_high use it)
for cold in "tt --at temp=-40" "ss_cold" "ff_cold"; do
    echo "drift: trimming and reading at $cold"
    signoff sim $config swing --samples 0 --corner $cold | grep '^swing '
    echo "drift: trimming at $cold, reading at 85 C"
    signoff sim $config swing --samples 0 --corner $cold --at read_temp=85 | grep '^swing '
done
