#!/usr/bin/env bash
# Usage: scripts/logic_bench.sh logic|logic_reset|logic_gates   (from the repository root)
set -euo pipefail

bench=${1:?usage: logic_bench.sh logic|logic_reset|logic_gates}
work=${SIGNOFF_DIR:-build/logic/sim}
kit_verilog=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=build/logic/gc_seq.v
mkdir -p "$work"

die() {
    echo "logic_bench: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v $tool > /dev/null || die "$tool not found"
done

# run_bench NAME FIGURE SOURCES...: compile, run and print FIGURE from the log
run_bench() {
    local name=$1 figure=$2
    shift 2
    iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 \
        || { cat "$work/$name.compile.log" >&2; die "$name does not compile"; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
        || { tail -20 "$work/$name.log" >&2; die "$name did not finish"; }
    local value
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$name.log")
    [ -n "$value" ] || die "$name printed no $figure"
    echo "$value"
}

# The kit models are read as functional, with unit delays.
gate_sources() {
    [ -s "$gates" ] || die "$gates is missing: run 'make logic' first"
    [ -f "$kit_verilog/sky130_fd_sc_hd.v" ] || die "kit Verilog models not found in $kit_verilog"
    echo -DFUNCTIONAL -DUNIT_DELAY=#1 "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v" "$gates"
}

case $bench in
    logic)
        failures=$(run_bench tb_gc_seq failures tests/logic/tb_gc_seq.sv rtl/gc_seq.sv)
        grep '^case ' "$work/tb_gc_seq.log"
        echo "failures = $failures"
        ;;
    logic_reset)
        rtl=$(run_bench reset_rtl unknown_outputs tests/logic/tb_gc_seq_reset.sv rtl/gc_seq.sv)
        sources=$(gate_sources)
        # shellcheck disable=SC2086
        gate=$(run_bench reset_gates unknown_outputs tests/logic/tb_gc_seq_reset.sv $sources)
        echo "unknown_outputs_rtl = $rtl"
        echo "unknown_outputs_gates = $gate"
        echo "unknown_outputs = $((rtl + gate))"
        ;;
    logic_gates)
        sources=$(gate_sources)
        # shellcheck disable=SC2086
        failures=$(run_bench tb_gc_seq_gates failures -DGATES tests/logic/tb_gc_seq.sv $sources)
        grep '^case ' "$work/tb_gc_seq_gates.log"
        echo "failures_gates = $failures"
        ;;
    *)
        die "unknown bench $bench"
        ;;
esac
