#!/usr/bin/env bash
# Wake-up sequencer through the OpenROAD flow
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
[[ -f rtl/wake_sequencer.sv && -f flow/config.mk ]] || fail "run from the project root"
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

root=$(pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
orfs=$work/orfs
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
log=$work/flow.log
results=$orfs/results/sky130hd/wake_sequencer/base
reports=$orfs/reports/sky130hd/wake_sequencer/base
logs=$orfs/logs/sky130hd/wake_sequencer/base

# Start from an empty flow folder
# The flow's Makefile does not track its configuration, so results left by an
# earlier run could be reported as this one's.
rm -rf "$orfs" "$work/timing"
mkdir -p "$orfs" "$work/timing"
: > "$log"
echo "flow: logs in $log and $logs"

# Run the flow stages
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -C "$orfs" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" "$stage" >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "stage $stage failed"
    fi
done
[[ -f $results/6_final.odb ]] || fail "the flow wrote no 6_final.odb"

# Time the routed design at each corner
# Each corner is timed in its own session with only its own Liberty, on a
# fresh extraction (slow with the maximum RC rules, fast with the minimum),
# with the project's SDC and so its 5% derate. The flow's final report shares
# one extraction between the corners, so it is only printed for comparison.
declare -A setup hold
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
    IFS=: read -r name view rc <<< "$corner"
    echo "flow: timing at $name ($view, $rc RC)"
    if ! SEQUENCER_CORNER=$name \
        SEQUENCER_LIB=$libs/sky130_fd_sc_hd__$view.lib \
        SEQUENCER_ODB=$results/6_final.odb \
        SEQUENCER_RULES=$rules.$rc.calibre \
        SEQUENCER_SPEF=$work/timing/$name.spef \
        SEQUENCER_SDC=$root/flow/constraint.sdc \
        SEQUENCER_CHECK_LOG=$work/timing/$name.check_setup.log \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/signoff_timing.tcl" \
        > "$work/timing/$name.log" 2>&1; then
        grep '^timing:' "$work/timing/$name.log" >&2 || tail -n 20 "$work/timing/$name.log" >&2
        fail "timing at $name failed"
    fi
    setup[$name]=$(awk -v c="$name" '$1 == "timing" && $2 == c && $3 == "setup" { print $4 }' "$work/timing/$name.log")
    hold[$name]=$(awk -v c="$name" '$1 == "timing" && $2 == c && $3 == "hold" { print $4 }' "$work/timing/$name.log")
    electrical=$(awk -v c="$name" '$1 == "timing" && $2 == c && $3 == "electrical" { print $4, $5, $6 }' "$work/timing/$name.log")
    [[ -n $electrical ]] || fail "timing at $name printed no electrical checks"
    echo "flow: $name slew, capacitance and fanout violations: $electrical"
done

echo "flow: done in $SECONDS s"

# Read the router's and the final report's figures
# The router's count is cross-checked against its own marker file, and the
# antenna count is the nets that check_antennas flags after routing. Power is
# the flow's report at the fast corner (ff_n40C_1v95, 1.95 V), with the
# timer's default switching activity and the clock running.
python3 - "$logs" "$reports" "${setup[slow]:-}" "${setup[fast]:-}" "${hold[slow]:-}" "${hold[fast]:-}" <<'EOF' || fail "the figures could not be read"
import json
import math
import re
import sys
from pathlib import Path

logs, reports = Path(sys.argv[1]), Path(sys.argv[2])


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"flow: {what} is not a number ({text!r})")
    if not math.isfinite(value):
        sys.exit(f"flow: {what} is not finite ({text!r})")
    return value


def metric(path, key):
    data = json.loads(path.read_text())
    if key not in data:
        sys.exit(f"flow: {path.name} has no {key}")
    return number(str(data[key]), key)


setup_slow, setup_fast, hold_slow, hold_fast = (
    number(text, name) for text, name in zip(sys.argv[3:7], ["slow setup", "fast setup", "slow hold", "fast hold"]))

# Count the router's violations
route = logs / "5_2_route.json"
drc_errors = metric(route, "detailedroute__route__drc_errors")
antenna_nets = metric(route, "detailedroute__antenna__violating__nets")
markers = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(), re.M))
if markers != drc_errors:
    sys.exit(f"flow: the router reports {drc_errors:g} violations but 5_route_drc.rpt holds {markers}")

# Read the total power at each corner
finish = (reports / "6_finish.rpt").read_text()
section = re.search(r"report_power\n-+\n(.*?)(?:\n=+\n|\Z)", finish, re.S)
if not section:
    sys.exit("flow: 6_finish.rpt has no power report")
total_uw = {}
for corner in ("slow", "fast"):
    found = re.search(rf"^Corner: {corner}\n(?:(?!^Corner:).)*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section.group(1), re.S | re.M)
    if not found:
        sys.exit(f"flow: 6_finish.rpt has no total power at the {corner} corner")
    total_uw[corner] = number(found.group(1), f"{corner} total power") * 1e6

# Compare with the flow's own final figures
final = logs / "6_report.json"
flow_setup = metric(final, "finish__timing__setup__ws")
flow_hold = metric(final, "finish__timing__hold__ws")
print(f"flow: final report worst slack, setup {flow_setup:.3f} ns, hold {flow_hold:.3f} ns (both corners, one extraction)")
print(f"flow: setup slack {setup_slow:.3f} ns slow, {setup_fast:.3f} ns fast; hold slack {hold_slow:.3f} ns slow, {hold_fast:.3f} ns fast")
print(f"flow: router violations {drc_errors:g}, antenna nets {antenna_nets:g}")
print(f"flow: total power at 100 MHz {total_uw['slow']:.1f} uW slow, {total_uw['fast']:.1f} uW fast")

print(f"setup_slack_ns = {min(setup_slow, setup_fast):.4f}")
print(f"hold_slack_ns = {min(hold_slow, hold_fast):.4f}")
print(f"route_violations = {drc_errors + antenna_nets:g}")
print(f"power_100mhz_uw = {total_uw['fast']:.2f}")
EOF
