# moudet_ctrl through the OpenROAD flow

The controller RTL (`rtl/moudet_ctrl.sv`) is taken through the stock OpenROAD flow scripts under `$FLOW_HOME` on the ihp-sg13g2 platform, from synthesis to a routed and filled layout, at a 20 MHz clock. `make flow` (in `flow/flow.mk`) empties `build/flow`, runs the flow's `finish` target there with `flow/config.mk`, then runs `flow/corner_slack.tcl` on `6_final.odb` and prints the figures with `python3 -m moudet.flow_report build/flow`. The flow's own output goes to `build/flow/flow.log`. The flow's `make lvs` fails as installed and is not called.

## 1 Settings

The flow is run with the settings below. Every other variable keeps the platform's default.

| Variable | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog through `read_slang` |
| CORNERS | slow fast | timing repair sees both corners |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C | 1.08 V, 125 C |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V, -40 C |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero at the fast corner |
| CORE_UTILIZATION | 40 % | |
| PLACE_DENSITY | 0.6 | |
| CTS_CLUSTER_SIZE | 8 | the Liberty's fanout limit of 8 holds on the clock tree |
| CTS_BUF_DISTANCE | 100 um | |
| MAKE_TRACKS | 0.48 um across, 0.42 um up, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| NUM_CORES | 1 | one thread for CI |

## 2 Constraints

The SDC (`flow/constraint.sdc`) sets a 50 ns clock on `clk` with 0.25 ns of setup and 0.05 ns of hold uncertainty. The platform has no derate file, so the SDC carries the 5% derate on cells and nets (`set_timing_derate -early 0.95 -late 1.05`).

The inputs `en`, `test_sel` and `lock` are asynchronous and enter two-flop synchronisers, and `rst_n` only clears the reset synchroniser, whose output releases every other register synchronously. These four ports are bounded by `set_max_delay 10 -ignore_clock_latency` and have no hold or removal check. Every output comes straight from a register and has an output delay of 10 ns (a fifth of the period) for setup and 0 ns for hold. Inputs are driven by `sg13g2_buf_4`, and outputs carry 10 fF.

The platform picks the synthesis target for ABC from the first SDC line that starts with `set clk_period`, so the period must keep that name.

## 3 Results

The figures below come from `make -s flow` run on commit 237430a on 2026-12-24, on one thread. `signoff sim signoff/moudet.toml flow --corner tt --out build/sim-flow` on the same commit gave the same figures and met the three rows, in 189 s of wall time.

| Figure | Value |
|---|---|
| Standard cells (fill excluded) | 152 |
| Of which registers | 36 |
| Of which clock buffers and inverters | 13 |
| Of which buffers added by repair | 22 |
| Cell area (fill excluded) | 2906.7 um2 |
| Core area | 5987.5 um2 (48.5 % used) |
| Die | 114.69 um by 114.69 um |
| Violations after detailed routing | 0 |
| Setup slack, slow corner | 9.644 ns |
| Hold slack, slow corner | 0.308 ns |
| Setup slack, fast corner | 9.857 ns |
| Hold slack, fast corner | 0.096 ns |
| Wall time | 150 s |
| CPU time | 154 s (130 s user, 24 s system) |

The worst setup paths are the bounded asynchronous inputs (rst_n into the reset synchroniser). The worst hold path at the fast corner runs between the two select synchroniser stages (`sel_sync` to `sel_last`).

## 4 Bench and rows

The command bench `flow` in `signoff/moudet.toml` runs `make -s flow` once, with no corner, because the flow times its own slow and fast corners. It prints the figures below and exits non-zero when the flow fails, when a report is missing, or when a line of a report cannot be read.

| Figure | Source | Row |
|---|---|---|
| route_violations | last `Number of violations` in `5_2_route.log`, which must end with `Complete detail routing.` | flow_violations, at most 0 |
| slow_slack_ns | worst of setup and hold at the slow corner, from `7_corner_slack.rpt` | flow_slack_slow, at least 0 ns |
| fast_slack_ns | worst of setup and hold at the fast corner, from `7_corner_slack.rpt` | flow_slack_fast, at least 0 ns |

The setup and hold slacks of each corner are printed as well (`slow_setup_slack_ns` and so on). `corner_slack.tcl` loads both corners with the routed design's extracted parasitics and writes `7_corner_slack.rpt` last, so a failed run leaves no report.

## 5 Planted logic fault

The fault `fault_logic` (`tests/faults/select_without_dead_cycle.patch`) makes the test select register take the new code at once, so a change of test selection closes the new switch in the cycle in which the old one opens. Applied with `patch -p1` to a copy of the project, it made `make -s logic` report 4 failures out of 4242 checks, all from the dead-cycle check, so the row logic_bench (at most 0 failures) misses. The fault was not yet run through signoff's own fault check.
