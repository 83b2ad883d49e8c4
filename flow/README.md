# Routed flow of dac8_ctrl

The register dac8_ctrl (`rtl/dac8_ctrl.sv`) is synthesised, placed and routed on sky130hd by the
stock OpenROAD-flow-scripts in `$FLOW_HOME`. The routed layout is then timed again, one corner at a
time, and checked for routing and antenna violations. From the project's root:

```
python3 flow/run.py
```

The run works in `$SIGNOFF_DIR` when that is set, else in `build/flow`, and empties its own
folders there first. It uses `NUM_CORES` threads (2 unless set) and takes about a minute. It prints
the figures below as `name = number`, the figures of each corner on stderr, and exits non-zero when
a step fails or a report can't be read.

## Figures

| Figure | Definition |
|---|---|
| setup_slack_ns | worst setup or recovery slack over the two corners |
| hold_slack_ns | worst hold or removal slack over the two corners |
| route_violations | violations of the detailed router's checker on the final layout, plus nets that break the antenna rule |

## Corners

Each corner is timed in its own OpenROAD session from `6_final.odb`, with parasitics extracted by
OpenRCX from the kit's rules, clocks propagated, and the derates of the SDC.

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

At 1.60 V the cold slow Liberty gives less setup slack than the 100 C one, so it stands for the
slow corner. The flow repairs timing at both corners.

Before the slacks are reported, every input port other than clk must start a constrained max and
min path at each corner, and every output port must end one. A port without one fails the run,
which names it (for example `no timed max or min path from input load` when the input delay of
load is missing). The check of endpoints by `check_setup` alone would pass such an input, because
its register is still timed from the other inputs.

## Constraints

The register's inputs come from the transceiver's digital block on the same clock, and its outputs
drive the ladder's switch drivers. Port delays count from the mean clock arrival at the registers.

| Item | Value |
|---|---|
| clk period | 20 ns |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, cells and nets |
| input delay (code, range, load, rst_n) | 5 ns max, 0.1 ns min |
| output delay (q, range_q) | 5 ns max, 0 ns min |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 10 fF |

The reset is asynchronous at the register but must be released on clk, so rst_n is timed for
recovery and removal like a data input.

## Files

| File | Contents |
|---|---|
| `config.mk` | the flow's design configuration: corners, floorplan, seed, repair settings |
| `constraint.sdc` | clock, derates and port budgets |
| `post_cts.tcl` | reads the SDC again after clock tree synthesis and repairs setup and hold |
| `timing.tcl` | times one corner of the routed layout |
| `check_constraints.tcl` | reads the SDC as after the clock tree and requires a timed path at every port |
| `layout.tcl` | runs the router's checker and the antenna check on the routed layout |
| `run.py` | runs the flow and the checks and reads their reports |
