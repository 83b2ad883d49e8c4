# dac8

dac8 is an 8-bit voltage-mode R-2R DAC in SKY130 with a buffered output and two ranges. It sets
the transmit power ramp and the driver bias of a low-power radio transceiver. A register takes the
code and the range, NMOS switches tie each 2R leg of a res_high_po ladder to a 0.6 V reference or
to ground, and a two-stage Miller OTA buffers the ladder output at a gain of 1 (2.344 mV steps) or
2 (4.688 mV steps) into 2 pF. The OTA's zero-nulling resistor is a triode NMOS whose gate is set by
a replica branch on the constant-gm bias, so that the nulling zero follows process and supply.
Every analog block, the ladder, its switches, the gain network, the buffer and its bias core, is
drawn from the kit's device generators and signed off on its extracted layout.

```
 code[7:0] range        +-----------+  q[7:0]  +----------------+  leg[7:0]  +-----------+  lad
 clk load rst_n ------->| dac8_ctrl |--------->| ladder_switch  |=========> | r2r_ladder|------+
                        | register, |          | x8 (+1 held at |  term      | 25 units  |      |
 pd ---------+--------->| q low in  |          |  0 on term)    |----------> +-----------+      |
             |          | pd        |          +----------------+                               |
             |          +-----------+             ^ vref (0.6 V)                                v
             |                | range_q    +--------------+        +----------------+  inp
             |                +----------->| gain_network |<--out--| buffer_ota     |<----------+
             |                             | Rtop, Rbot,  |--fb--->| inn, out clamp |---> out (2 pF)
             |                             | two switches |        | Mz, Cc, replica|
             |                             +--------------+        +----------------+
             |                                                        ^ vbp    ^ pd
             |                                                     +-----------+
             +---------------------------------------------------->| bias_core |
                                                                   +-----------+
```

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 0.6 V ladder reference, through about 100 ohm |
| clk, rst_n, load | input | register clock, asynchronous reset (low), load enable |
| code[7:0], range | input | code, and gain 1 (0) or 2 (1), loaded at a rising clk edge with load high |
| pd | input | asynchronous power-down (high): out held at 0 V, register kept |
| out | output | 37 mV to 1.12 V into 2 pF |

## Results

The figures are worst over the corners tt, ss_cold, ff_hot, ff_hot_low and fs_hot_low, from the
run `signoff run signoff/dac8.toml` made by `.ci/run` on a clean clone of commit 1d627e6 on
2026-12-27 with an empty HOME (verdict SIGNOFF PASS on all six configurations, `make test` took
3819 s on 8 cores, over the 25 minutes that CI is held to; the machines of the last three runs
took 2440 to 3819 s for work on which 1231 s was recorded for commit 680673b, and the design
notes give the split). "Extracted core" means that the five analog blocks were simulated from
their drawn and extracted layout, with the register from its kit cells' netlists as Yosys typed
them out, without junction areas or wiring.
"Model" means the Verilog-A model `model/dac8.va` with parameters taken from block runs at the
same corner, and "model against extracted core" a comparison of the two at that corner on an event
that no fit uses (the specification's step is one). The datasheet, `doc/datasheet.rst`, gives
minimum, typical and maximum. Rows marked "own" are the project's, beside the specification's.
Every settling, wake-up and start time is judged against an operating point, so that an event that
never happens fails.

| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.110 LSB | fs_hot_low, gain 2 | extracted core | met |
| inl | at most 1 LSB | 0.411 LSB | fs_hot_low, gain 1 | extracted core | met |
| inl_mismatch (own, 20 mismatch samples, both gains) | at most 1 LSB | 0.506 LSB | fs_hot_low, gain 1 | extracted core | met |
| dnl_yield (100 mismatch samples, gain 1) | at least 0.95 | 1.00 | ss_cold | extracted core | met |
| offset_sigma (50 mismatch samples) | at most 2 mV | 1.535 mV | fs_hot_low | extracted core | met |
| settling, 16 to 239 and back, gain 2, 2 pF | at most 1 us | 0.454 us | ss_cold | extracted core | met |
| settling_stretch | at most 0.5 us | 0.454 us | ss_cold | extracted core | met |
| phase_margin, codes 16, 128, 239 | at least 55 deg | 64.1 deg | fs_hot_low, gain 1 | extracted core | met |
| startup | at most 10 us | 1.85 us | ff_hot | extracted core | met |
| dead_start (own, core released from the idealised dead state at full supply) | at most 10 us | 0.444 us | ss_cold | extracted core | met |
| dead_start_ramp (own, released from the dead state that a 10 us supply ramp leaves) | at most 10 us | 0.923 us | ss_cold | extracted core | met |
| startup_kick (own, -40 C, 1.98 V, core running) | at most 20 mV | 9.67 mV | ss_cold process | extracted core | met |
| supply_current | at most 160 uA | 95.7 uA | tt | extracted core | met |
| standby_current (own, pd high, clk stopped, code 239 in gain 2) | at most 2 uA | 0.548 uA | fs_hot_low | extracted core | met |
| standby_current_tt (own) | at most 0.1 uA | 0.031 uA | tt | extracted core | met |
| power_down_entry (own, pd rising to out below 2.3 mV) | at most 1 us | 0.042 us | fs_hot_low | extracted core | met |
| wake_up (own, pd falling to out within 2.3 mV, after a supply ramp, a 20 ns pulse and 3 us of power-down) | at most 2 us | 0.866 us | ss_cold | extracted core | met |
| wake_overshoot (own) | at most 10 % | 3.48 % | fs_hot_low | extracted core | met |
| range_change (own, code 239, gain 1 to 2 and back) | at most 1 us | 0.315 us | ss_cold | extracted core | met |
| range_overshoot (own) | at most 10 % | 5.88 % | fs_hot_low | extracted core | met |
| psrr_1khz (own, stretch, code 239, both gains) | at least 50 dB | 57.5 dB | fs_hot_low, gain 2 | extracted core | met |
| psrr_100khz (own, stretch) | at least 30 dB | 36.8 dB | ss_cold, gain 2 | extracted core | met |
| psrr_1mhz (own, stretch) | at least 15 dB | 17.4 dB | ss_cold, gain 2 | extracted core | met |
| model_settling (16 to 239 and back, gain 2) | at most 15 % | 9.20 % | fs_hot_low | model against extracted core | met |
| model_settling_gain1 (own, the same step in gain 1) | at most 15 % | 9.95 % | ss_cold | model against extracted core | met |
| model_settling_carry (own, 120 to 136 and back, gain 2) | at most 15 % | 13.61 % | ss_cold | model against extracted core | met |
| model_wake_up (own, wake-up time at 239 in gain 2) | at most 20 % | 11.65 % | ff_hot | model against extracted core | met |
| model_phase_margin (own, the model's loop, codes 16, 128, 239) | at least 55 deg | 64.4 deg | fs_hot_low | model | met |
| model_dnl (own, the model's static transfer, both gains) | at most 0.5 LSB | 0.079 LSB | fs_hot_low | model | met |
| model_static (own, stretch: static output against the transistors', both gains) | at most 0.5 LSB | 0.158 LSB | ff_hot | model against extracted core | met |
| function_typical (whole circuit) | at most 1 LSB | 0.064 LSB | tt | extracted core | met |
| function (whole circuit) | at most 1 LSB | 0.350 LSB | fs_hot_low | extracted core | met |
| step_typical (whole circuit) | at most 5 % | 0.293 % | tt | extracted core | met |
| step (whole circuit) | at most 5 % | 0.305 % | ff_hot_low | extracted core | met |
| logic_bench (outputs within 0.25 LSB of the model's static output) | 0 | 0 failures | | register RTL and model | met |
| logic_reset | 0 | 0 unknowns | | register RTL | met |
| logic_setup_slack, 50 MHz, 5 % derate | at least 0 ns | 8.17 ns | slow Liberty | routed register | met |
| logic_hold_slack | at least 0 ns | 0.241 ns | fast Liberty | routed register | met |
| logic_routing | 0 | 0 | | routed register | met |

The seven planted faults were caught in the same run: the bias core without its start-up branch
(startup, 20 us at ss_cold, and dead_start, 20 us at tt and ss_cold), the bias core without the switch that opens
xst3's path in power-down (standby_current, 63 to 127 uA), the ladder's wire load typed in
picofarads (model_settling, 94.4 to 96.4 %), the ladder's series unit behind bit 7 with its length's
digits transposed in the schematic and the layout (model_dnl, 44.0 to 44.1 LSB, from the model's
own transfer with the bit weights that its block run then gives), and the range bit left out of
the reset (logic_reset 31, logic_bench 138).

The drawn cells pass their own configurations in the same CI run (SIGNOFF PASS, zero DRC errors in
KLayout's deck and Magic's full rules, LVS matched). Their ports are pin shapes. The planted faults
of the drawn cells were caught: the buffer's (Mz's gate strapped to vbp) by LVS, the ladder's
series unit at 131 um by ladder_dnl, and the divider's fingers drawn short by rtop_resistance.

| Configuration | Row | Limit | Figure | Area | Wiring |
|---|---|---|---|---|---|
| `signoff/buffer_ota.toml` | follower_phase_margin, 0.3 V in, gain 1, 2 pF | at least 55 deg | 62.2 deg at fs_hot_low | 8537 um2 | 1045 fF |
| `signoff/bias_core.toml` | core_startup, 10 us supply ramp | at most 10 us | 1.83 us at ff_hot | 1137 um2 | 100 fF |
| `signoff/r2r_ladder.toml` | ladder_dnl, at lad through the switches, codes 16 to 239 | at most 0.15 LSB | 0.109 LSB at fs_hot_low | 27028 um2 | 170 fF |
| `signoff/r2r_ladder.toml` | ladder_resistance, against the kit's unit at tt | at most 12.5 % | 0.026 % | | |
| `signoff/ladder_switch.toml` | switch_ron, worse switch against its 2R leg, ss_cold | at most 0.07 % | 0.044 % | 143 um2 | 39 fF |
| `signoff/ladder_switch.toml` | switch_bbm, margin below the switch threshold | at least 0.1 V | 0.209 V at ff_hot | | |
| `signoff/gain_network.toml` | divider_ratio, gain-2 ratio error | at most 0.1 % | 0.084 % at fs_hot_low | 5199 um2 | 59 fF |
| `signoff/gain_network.toml` | rtop_resistance at tt | 62.9 to 80.9 kohm | 71.9 kohm | | |

The input pair misses its design target of 50 mV over vdsat at code 16 at fs_hot_low (+24 mV),
where INL is met at nominal and across mismatch. That target stands in `signoff/pending`, which CI
prints. The design notes give the headroom budget, the crossings of the specification's ranges,
which run outside CI (`make crossings`), the schematic against the extracted core, and the model's
way to its agreement.

![r2r_ladder](doc/plots/r2r_ladder.png) ![ladder_switch](doc/plots/ladder_switch.png)
![gain_network](doc/plots/gain_network.png) ![buffer_ota](doc/plots/buffer_ota.png)
![bias_core](doc/plots/bias_core.png)

## Build and test

```
make          # synthesises the register, types out the generated netlists, draws the core
make test     # pytest, then signoff run on each configuration in signoff/
```

Longer runs outside CI, whose results are in the design notes and the datasheet: `make crossings`,
`make headroom`, `make nulling`, `make inl-mismatch` (INL over 100 mismatch samples at fs_hot_low),
`make ladder-gradient` (the drawn ladder's DNL at the major carries under a length gradient), `make plots`, `make model-sweep` (the model over all 256 codes in
both gains at every corner of a model run) and `make datasheet` (the datasheet's curves from a
sign-off run, named by `SIGNOFF_RUN`).

`make test` prints `signoff/pending` before it runs sign-off. The sign-off tool is `signoff`,
which the project needs installed (it is not part of this repository). The last line of a run is
its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`, and `SIGNOFF FAIL` fails CI. Single benches run while designing with
`signoff sim signoff/dac8.toml BENCH --corner tt`.

Other tools needed: ngspice 45, Yosys with `read_slang`, Magic, Netgen, KLayout, OpenVAF, Icarus
Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`,
and Python 3 with numpy and pytest (the klayout module of `$PYTHON_EXE` for `make plots`, and
matplotlib for `make datasheet`). `.ci/run` installs the Python packages and any missing
distribution tools, then runs `make test`.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written but for `buffer_ota.spice`, which `buffer_ota.py` types out as one instance a drawn finger, and the top level `dac8.spice` |
| layout/ | Magic Tcl scripts of the five analog cells, the drawing steps that they share (`primitives.tcl`), and the ladder's unit order, which `r2r_order.py` computes and writes to `r2r_order.tcl` |
| rtl/ | `dac8_ctrl.sv`, the register |
| model/ | `dac8.va`, the Verilog-A model |
| flow/ | the register's OpenROAD flow: configuration, SDC, run script |
| scripts/ | the register's Yosys script and its SPICE type-out, the layout plot, the ladder's gradient run, the model sweep and the datasheet plots |
| benches/ | ngspice decks, their measurement scripts, the generated register stimuli, and `crossings.toml` (corners outside CI) |
| signoff/ | `dac8.limits.toml` (the specification's rows, a locked copy), `dac8.toml`, one analog configuration a drawn cell, `pending` |
| tests/ | pytest for the scripts; `cases/` (inputs written here), `faults/` (planted bugs) |
| doc/ | datasheet, design review, design notes, `plots/` |
