# Sequencer flow

The wake-up sequencer (rtl/wake_sequencer.sv) is taken from RTL to a routed layout by the kit's stock OpenROAD flow on the sky130hd platform. You run it from the project root with `scripts/flow.sh`, or through sign-off with `signoff sim signoff/hemlock.toml flow`. A run takes a little over a minute on two cores.

## Running the flow

The script runs the flow's Makefile from `$FLOW_HOME` with this folder's config.mk and writes nothing there. Every output goes to `$SIGNOFF_DIR` when it is set, and to build/flow otherwise. Each run empties the flow's own results first, because the Makefile does not track its configuration.

| Path in the working folder | Contents |
|---|---|
| flow.log | Output of every flow stage |
| orfs/logs, orfs/reports, orfs/results | The flow's logs, reports and results (6_final.odb, 6_final.gds) |
| timing/slow.log, timing/fast.log | Sign-off timing at each corner, with the worst paths |
| timing/*.spef | Parasitics extracted at each corner |

The flow repairs timing at both Liberty corners, ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), with a hold margin of 0.1 ns. The die is 50 um square, which the power straps need, and the cells fill about a third of the core.

## Figures

After the flow, the routed design is timed once at each corner, in a session that loads only that corner's Liberty. Parasitics are extracted afresh with the PDK's maximum RC rules at the slow corner and its minimum RC rules at the fast corner, and the constraints (constraint.sdc) carry a 5% derate. The script exits non-zero when a stage fails or a figure can't be read.

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worst setup or recovery slack over both corners |
| hold_slack_ns | Worst hold slack over both corners |
| route_violations | Detailed router violations plus nets with antenna violations |
| power_100mhz_uw | Total power at the fast corner, from the flow's final report |

The power figure uses the timer's default switching activity with CLK running, so it estimates a wake and does not apply while EN is low and CLK is stopped.

## Constraints

CLK has a period of 10 ns. The outputs drive sky130_fd_sc_hd__buf_2 cells in the analog top and are budgeted 2 ns against the mean clock arrival at the registers. EN and RST_N clear every flop asynchronously, and release at any phase is made safe by the synchroniser. Their removal checks are therefore cut, and the clear must reach every flop within 2 ns, which is the bound that usually sets the worst setup slack.
