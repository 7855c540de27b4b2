#!/bin/sh
set -u

PATH=${PATH:+$PATH:}/usr/local/bin:/usr/bin:/bin
export PATH
cd "$(dirname "$0")/.." || exit 1

OUT=build/tb
SOURCES="tb/dpa_sar_tb.sv model/dpa_model.sv rtl/dpa_sar.sv"
SEEDS="2 3 4 5 6 7 8 9 10 11 12 13 14 15 16"    # power-up runs beside the full run at seed 1

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# Prints the one value of "NAME = N" in a log, or fails.
figure() {
    lines=$(grep -c "^$1 = " "$2")
    [ "$lines" -eq 1 ] || fail "$2 holds $lines lines of $1, not one"
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    [ -n "$value" ] || fail "$2: cannot read $(grep "^$1 = " "$2")"
    echo "$value"
}

# Prints the checks line of a bench log.
summary() {
    line=$(grep '^[0-9][0-9]* checks, [0-9][0-9]* failed' "$1")
    [ -n "$line" ] || fail "$1 holds no checks line"
    echo "$line"
}

rm -rf "$OUT/icarus" "$OUT/verilator" "$OUT/lint"
mkdir -p "$OUT/icarus" "$OUT/verilator" "$OUT/lint" || fail "cannot make $OUT"

# Builds the bench in Icarus with the given flags, runs it into OUT/icarus/NAME.log
# and shows its first failures.
icarus_bench() {
    name=$1
    shift
    iverilog -g2012 -Wall "$@" -o "$OUT/icarus/$name.vvp" $SOURCES > "$OUT/icarus/${name}_build.log" 2>&1 \
        || { cat "$OUT/icarus/${name}_build.log" >&2; fail "Icarus build of $name failed"; }
    vvp -n "$OUT/icarus/$name.vvp" > "$OUT/icarus/$name.log" 2>&1 \
        || fail "Icarus $name exited with an error, see $OUT/icarus/$name.log"
    grep '^FAIL ' "$OUT/icarus/$name.log" | head -n 20 >&2
}

# ICARUS BENCH
icarus_bench bench
icarus_failures=$(figure failures "$OUT/icarus/bench.log") || exit 1
icarus_summary=$(summary "$OUT/icarus/bench.log") || exit 1
echo "Icarus bench: $icarus_summary"

# A comparator as slow as at slow_cold leaves a decision under way when a
# short en drop ends, so the bench runs again with 30 ns decisions.
icarus_bench bench_slow -P dpa_sar_tb.DECIDE_NS=30.0
slow_failures=$(figure failures "$OUT/icarus/bench_slow.log") || exit 1
slow_summary=$(summary "$OUT/icarus/bench_slow.log") || exit 1
echo "Icarus bench, 30 ns decisions: $slow_summary"

# ICARUS RESET TEST
iverilog -g2012 -Wall -o "$OUT/icarus/dpa_sar_reset_tb.vvp" tb/dpa_sar_reset_tb.sv rtl/dpa_sar.sv \
    > "$OUT/icarus/reset_build.log" 2>&1 \
    || { cat "$OUT/icarus/reset_build.log" >&2; fail "Icarus build of the reset test failed"; }
vvp -n "$OUT/icarus/dpa_sar_reset_tb.vvp" > "$OUT/icarus/reset.log" 2>&1 \
    || fail "Icarus reset test exited with an error, see $OUT/icarus/reset.log"
unknown_outputs=$(figure unknown_outputs "$OUT/icarus/reset.log") || exit 1
echo "Icarus reset test: $unknown_outputs unknown output bits over three samples"

# VERILATOR LINT
# Lint warnings exit non-zero, so only an error other than the warning count is a tool failure.
verilator --lint-only -Wall rtl/dpa_sar.sv > "$OUT/lint/lint.log" 2>&1
lint_rc=$?
lint_warnings=$(grep -c '^%Warning' "$OUT/lint/lint.log")
lint_errors=$(grep '^%Error' "$OUT/lint/lint.log" | grep -c -v 'Exiting due to [0-9]* warning')
if [ "$lint_errors" -ne 0 ] || { [ "$lint_rc" -ne 0 ] && [ "$lint_warnings" -eq 0 ]; }; then
    cat "$OUT/lint/lint.log" >&2
    fail "Verilator lint of rtl/dpa_sar.sv failed"
fi
grep '^%Warning' "$OUT/lint/lint.log" >&2
echo "Verilator lint -Wall of rtl/dpa_sar.sv: $lint_warnings warnings"

# VERILATOR BENCH
verilator --binary --timing --no-sched-zero-delay --build-jobs 2 --top-module dpa_sar_tb \
    -Mdir "$OUT/verilator" -o dpa_sar_tb $SOURCES > "$OUT/verilator/build.log" 2>&1 \
    || { grep -v '^c++ ' "$OUT/verilator/build.log" | tail -n 30 >&2; fail "Verilator build of the bench failed"; }
[ -x "$OUT/verilator/dpa_sar_tb" ] || fail "Verilator wrote no bench binary"

"$OUT/verilator/dpa_sar_tb" +verilator+rand+reset+2 +verilator+seed+1 > "$OUT/verilator/bench.log" 2>&1 \
    || fail "Verilator bench exited with an error, see $OUT/verilator/bench.log"
verilator_failures=$(figure failures "$OUT/verilator/bench.log") || exit 1
verilator_summary=$(summary "$OUT/verilator/bench.log") || exit 1
grep '^FAIL ' "$OUT/verilator/bench.log" | head -n 20 >&2
echo "Verilator bench, seed 1: $verilator_summary"

power_up_failures=0
power_up_missed=""
for seed in $SEEDS; do
    log="$OUT/verilator/power_up_$seed.log"
    "$OUT/verilator/dpa_sar_tb" +verilator+rand+reset+2 +verilator+seed+$seed +power_up_only > "$log" 2>&1 \
        || fail "Verilator power-up run at seed $seed exited with an error, see $log"
    seed_failures=$(figure failures "$log") || exit 1
    summary "$log" > /dev/null || exit 1
    if [ "$seed_failures" -ne 0 ]; then
        power_up_missed="$power_up_missed $seed"
        grep '^FAIL ' "$log" | sed "s/^FAIL /FAIL seed $seed, /" | head -n 5 >&2
    fi
    power_up_failures=$((power_up_failures + seed_failures))
done
echo "Verilator power-up runs at seeds 2 to 16: $power_up_failures failed checks, missed at seeds:${power_up_missed:- none}"

# FIGURES
echo "failures = $((icarus_failures + slow_failures + lint_warnings + verilator_failures + power_up_failures))"
echo "unknown_outputs = $unknown_outputs"
