#!/bin/sh
# One run of the accuracy study: BENCH at CORNER with its own settings (new),
# those of commit fb2fd63 (old), half the old step limit (half) or, for the
# detector search, reltol 1e-5 (tight).
set -eu
bench=$1
variant=$2
corner=$3
out=build/accuracy/$bench.$variant.$corner
name=${bench}_old
set --
case $variant in
    new)  name=${bench}_new ;;
    old)  ;;
    tight) name=${bench}_tight ;;
    half) case $bench in
              trim)     set -- --at tmax=10p ;;
              cal)      set -- --at tmax=12.5p --at tsearch=100p ;;
              chain)    set -- --at tmax=5p ;;
              detector) set -- --at tsearch=100p ;;
          esac ;;
    *)    echo "accuracy.sh: no variant $variant" >&2; exit 2 ;;
esac
mkdir -p build/accuracy
/usr/bin/time -f "cpu_s = %U + %S" -o "$out.cpu" \
    signoff sim signoff/accuracy.toml "$name" --corner "$corner" "$@" --out "$out" > "$out.log" 2>&1
