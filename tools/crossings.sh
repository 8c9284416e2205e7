#!/usr/bin/env bash
# ============================================================================
# crossings.sh   block benches at the crossing corners
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/crossings.toml
out=build/crossings
jobs=${JOBS:-4}
mkdir -p "$out"

# Benches named on the command line, all of them by default
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(loop refbuf startup comparator clock bias trim residue trimspan powerdown wakedecap)

# bench, corner and optional parameter, one run a line
for bench in "${benches[@]}"; do
    case $bench in
        powerdown)
            for corner in ff_hot_low ff_hot_highrc; do echo "$bench $corner"; done ;;
        wakedecap)
            for corner in ss_cold_lowrc ff_hot_low; do
                echo "$bench $corner decap=0"
                echo "$bench $corner decap=1"
            done ;;
        *)
            for corner in ss_hot_low ff_hot_low ss_cold_lowrc ff_hot_highrc; do echo "$bench $corner"; done ;;
    esac
done | xargs -P "$jobs" -L 1 bash -c '
    name="$0_$1${2:+_${2/=/}}"
    if signoff sim '"$config"' "$0" --corner "$1" ${2:+--at "$2"} --out '"$out"'/"$name" \
        > '"$out"'/"$name".log 2>&1; then
        echo "done: $name"
    else
        echo "failed: $name (see '"$out"'/$name.log)"
    fi'

grep -h "^row " "$out"/*.log | sort
