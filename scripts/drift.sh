#!/usr/bin/env bash
# Swing drift with the code held across temperature
set -euo pipefail
config=signoff/prescaler.toml

# trim at the cold end, then read the hot end with that code
for pair in "tt --at temp=-40|tt --at temp=85" "ss_cold|ss_hot" "ff_cold|ff_cold --at temp=85"; do
    cold=${pair%|*}
    hot=${pair#*|}
    echo "drift: trimming at $cold"
    line=$(signoff sim $config swing --samples 0 --corner $cold | grep '^swing ')
    echo "$line"
    code=$(echo "$line" | grep -oE 'trim_code=[0-9]+' | cut -d= -f2)
    if [ -z "$code" ]; then
        echo "drift: no trim code at $cold" >&2
        exit 1
    fi
    case "$hot" in
        *--at*) hot="$hot --at hold_code=$code" ;;
        *) hot="$hot --at hold_code=$code" ;;
    esac
    echo "drift: reading $hot"
    signoff sim $config swing --samples 0 --corner $hot | grep '^swing '
done
