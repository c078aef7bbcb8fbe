#!/usr/bin/env bash
# Trim logic benches in Icarus and Verilator
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar_bench}
rtl=$root/rtl/trim_sar.sv
search_bench=$root/tb/trim_sar_tb.sv
reset_bench=$root/tb/trim_sar_reset_tb.sv

die() {
    echo "sar_bench: $*" >&2
    exit 1
}

# Read the last "NAME = N" line of a log
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    [[ -n $value ]] || die "no '$1 = N' line in $2"
    echo "$value"
}

# Show the first failed checks of a log. They lose their "error:" prefix, since signoff takes
# such a line for a crashed run and would drop the figures.
show_failures() {
    awk '/^error: / { sub(/^error: /, "  failed check: "); print; if (++n == 20) exit }' "$1"
}

for tool in iverilog vvp verilator; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
for source in "$rtl" "$search_bench" "$reset_bench"; do
    [[ -f $source ]] || die "$source not found"
done

mkdir -p "$work"
cd "$work"
echo "sar_bench: working in $work"
echo "sar_bench: $(iverilog -V 2>&1 | head -n 1); $(verilator --version)"

# The RTL carries no timescale and takes the benches' 1 ns / 1 ps.
echo "sar_bench: Icarus: building the search bench and the reset test"
iverilog -g2012 -Wall -Wno-timescale -o icarus_search.vvp "$search_bench" "$rtl" \
    >icarus_search_build.log 2>&1 || { cat icarus_search_build.log; die "Icarus build of the search bench failed"; }
iverilog -g2012 -Wall -Wno-timescale -o icarus_reset.vvp "$reset_bench" "$rtl" \
    >icarus_reset_build.log 2>&1 || { cat icarus_reset_build.log; die "Icarus build of the reset test failed"; }
cat icarus_search_build.log icarus_reset_build.log

echo "sar_bench: Icarus: running the search bench"
vvp -n icarus_search.vvp >icarus_search.log 2>&1 || { cat icarus_search.log; die "Icarus search bench crashed"; }
icarus_checks=$(figure checks icarus_search.log)
icarus_failures=$(figure failures icarus_search.log)
show_failures icarus_search.log
echo "sar_bench: Icarus: $icarus_checks searches checked, $icarus_failures failed"

echo "sar_bench: Icarus: running the reset test"
vvp -n icarus_reset.vvp >icarus_reset.log 2>&1 || { cat icarus_reset.log; die "Icarus reset test crashed"; }
unknowns=$(figure unknown_outputs icarus_reset.log)
show_failures icarus_reset.log
echo "sar_bench: Icarus: $unknowns outputs unknown after reset"

# Build afresh: a stale model from an earlier RTL would pass unseen.
echo "sar_bench: Verilator: building the search bench"
rm -rf verilator_obj
verilator --binary --timing -Wall --timescale 1ns/1ps --build-jobs 2 -Mdir verilator_obj \
    --top-module trim_sar_tb -o trim_sar_tb "$search_bench" "$rtl" \
    >verilator_build.log 2>&1 || { cat verilator_build.log; die "Verilator build failed"; }

echo "sar_bench: Verilator: running the search bench"
./verilator_obj/trim_sar_tb >verilator_search.log 2>&1 || { cat verilator_search.log; die "Verilator search bench crashed"; }
verilator_checks=$(figure checks verilator_search.log)
verilator_failures=$(figure failures verilator_search.log)
show_failures verilator_search.log
echo "sar_bench: Verilator: $verilator_checks searches checked, $verilator_failures failed"

echo "failures = $((icarus_failures + verilator_failures))"
echo "checks = $((icarus_checks < verilator_checks ? icarus_checks : verilator_checks))"
echo "unknown_outputs = $unknowns"
