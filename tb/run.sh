#!/usr/bin/env bash
# Sequencer benches in Icarus, printing the figures failures and unknown_outputs
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
figure_like='[A-Za-z_][A-Za-z0-9_.]*[[:space:]]*=[[:space:]]*[-+]?[0-9.]'

die() {
    echo "error: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || die "$tool not found"
done
mkdir -p "$out" || die "cannot create $out"

# bench TOP FIGURE SOURCES...: compile, run, and keep the figure line for the end
figures=()
bench() {
    local top=$1 figure=$2
    shift 2
    local log="$out/$top.log"

    iverilog -g2012 -o "$out/$top.vvp" -s "$top" "$@" || die "$top does not compile"
    vvp -n "$out/$top.vvp" > "$log" 2>&1
    local status=$?

    # the log goes to stderr until its figure line is known to be the only one
    local pattern="^$figure = [0-9]+\$"
    if [ "$status" -ne 0 ]; then
        cat "$log" >&2
        die "$top stopped with exit status $status"
    fi
    if grep -v -E "$pattern" "$log" | grep -E "$figure_like" >&2; then
        die "$top printed the lines above, which read as figures but are not $figure"
    fi
    local lines
    lines=$(grep -c -E "$pattern" "$log")
    [ "$lines" -eq 1 ] || die "$top printed $lines lines of its figure $figure, expected one"

    grep -v -E "$pattern" "$log"
    figures+=("$(grep -E "$pattern" "$log")")
}

cd "$root" || die "cannot enter $root"
bench glacol_seq_tb failures rtl/glacol_seq.sv tb/glacol_column.sv tb/glacol_seq_tb.sv
bench glacol_seq_reset unknown_outputs rtl/glacol_seq.sv tb/glacol_seq_reset.sv

printf '%s\n' "${figures[@]}"
