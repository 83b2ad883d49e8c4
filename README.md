# dac8

dac8 is an 8-bit voltage-mode R-2R DAC in SKY130 with a buffered output and two ranges. It sets
the transmit power ramp and the driver bias of a low-power radio transceiver. A register takes the
code and the range, NMOS switches tie each 2R leg of a res_high_po ladder to a 0.6 V reference or
to ground, and a two-stage Miller OTA buffers the ladder output at a gain of 1 (2.344 mV steps) or
2 (4.688 mV steps) into 2 pF. The OTA's zero-nulling resistor is a triode NMOS whose gate is set by
a replica branch on the constant-gm bias, so that the nulling zero follows process and supply.
The buffer and its bias core are drawn from the kit's device generators and signed off on their
extracted layout.

```
 code[7:0] range        +-----------+  q[7:0]  +----------------+  leg[7:0]  +-----------+  lad
 clk load rst_n ------->| dac8_ctrl |--------->| ladder_switch  |=========> | r2r_ladder|------+
                        | register  |          | x8 (+1 held at |  term      | 25 units  |      |
                        +-----------+          |  0 on term)    |----------> +-----------+      |
                              | range_q        +----------------+                               |
                              |                   ^ vref (0.6 V)                                v
                              |            +--------------+        +----------------+  inp
                              +----------->| gain_network |<--out--| buffer_ota     |<----------+
                                           | Rtop, Rbot,  |--fb--->| inn            |---> out (2 pF)
                                           | two switches |        | Mz, Cc, replica|
                                           +--------------+        +----------------+
                                                                         ^ vbp
                                                                   +-----------+
                                                                   | bias_core |
                                                                   +-----------+
```

## Results

The figures are worst over the corners tt, ss_cold, ff_hot, ff_hot_low and fs_hot_low, from the
run `signoff run signoff/dac8.toml` made by `.ci/run` on a clean clone of commit 70ffa0b on
2026-12-26 with an empty HOME (verdict SIGNOFF PASS on all three configurations, `make test` took
1277 s on 8 cores). The same run on commit e694968, which changes the documents, the datasheet
plots and the scripts of `make model-sweep` and `make datasheet`, gave the same `spec/values.csv`
and SIGNOFF PASS on all three configurations in 1255 s, and so did the run on commit 5f216ca, which
tidies the model bench's readers, in 1231 s.
"Extracted core" means that buffer_ota and bias_core were simulated from their drawn and extracted
layout, with the ladder, switches, gain network and register from their schematics (the register
typed out from Yosys). "Model" means the Verilog-A model `model/dac8.va` with parameters taken from
block runs at the same corner, and "model against extracted core" a comparison of the two at that
corner on an event that no fit uses (the specification's step is one). The datasheet, `doc/datasheet.rst`, gives minimum, typical and
maximum. Rows marked "own" are the project's, beside the specification's.

| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.110 LSB | fs_hot_low, gain 2 | extracted core | met |
| inl | at most 1 LSB | 0.406 LSB | fs_hot_low, gain 1 | extracted core | met |
| inl_mismatch (own, 20 mismatch samples, both gains) | at most 1 LSB | 0.509 LSB | fs_hot_low, gain 1 | extracted core | met |
| dnl_yield (100 mismatch samples, gain 1) | at least 0.95 | 1.00 | ss_cold | extracted core | met |
| offset_sigma (50 mismatch samples) | at most 2 mV | 1.424 mV | fs_hot_low | extracted core | met |
| settling, 16 to 239 and back, gain 2, 2 pF | at most 1 us | 0.449 us | ss_cold | extracted core | met |
| settling_stretch | at most 0.5 us | 0.449 us | ss_cold | extracted core | met |
| phase_margin, codes 16, 128, 239 | at least 55 deg | 63.7 deg | fs_hot_low, gain 1 | extracted core | met |
| startup | at most 10 us | 1.84 us | ff_hot | extracted core | met |
| dead_start (own, core released from a dead state at full supply) | at most 10 us | 0.445 us | ss_cold | extracted core | met |
| startup_kick (own, -40 C, 1.98 V, core running) | at most 20 mV | 9.67 mV | ss_cold process | extracted core | met |
| supply_current | at most 160 uA | 95.7 uA | tt | extracted core | met |
| model_settling (16 to 239 and back, gain 2) | at most 15 % | 9.80 % | fs_hot_low | model against extracted core | met |
| model_settling_gain1 (own, the same step in gain 1) | at most 15 % | 12.35 % | ss_cold | model against extracted core | met |
| model_settling_carry (own, 120 to 136 and back, gain 2) | at most 15 % | 12.63 % | ss_cold | model against extracted core | met |
| model_phase_margin (own, the model's loop, codes 16, 128, 239) | at least 55 deg | 64.0 deg | fs_hot_low | model | met |
| model_dnl (own, the model's static transfer, both gains) | at most 0.5 LSB | 0.077 LSB | fs_hot_low | model | met |
| model_static (own, stretch: static output against the transistors', both gains) | at most 0.5 LSB | 0.161 LSB | ff_hot | model against extracted core | met |
| function_typical (whole circuit) | at most 1 LSB | 0.063 LSB | tt | extracted core | met |
| function (whole circuit) | at most 1 LSB | 0.347 LSB | fs_hot_low | extracted core | met |
| step_typical (whole circuit) | at most 5 % | 0.293 % | tt | extracted core | met |
| step (whole circuit) | at most 5 % | 0.310 % | ff_hot | extracted core | met |
| logic_bench (outputs within 0.25 LSB of the model's static output) | 0 | 0 failures | | register RTL and model | met |
| logic_reset | 0 | 0 unknowns | | register RTL | met |
| logic_setup_slack, 50 MHz, 5 % derate | at least 0 ns | 12.75 ns | slow Liberty | routed register | met |
| logic_hold_slack | at least 0 ns | 0.242 ns | fast Liberty | routed register | met |
| logic_routing | 0 | 0 | | routed register | met |

The six planted faults were caught in the same run: the bias core without its start-up branch
(startup, 20 us at ss_cold, and dead_start, 20 us at tt and ss_cold), the ladder's wire load typed
in picofarads (model_settling, 94.5 to 95.7 %), the ladder's series unit behind bit 7 with its
length's digits transposed (model_dnl, 44.0 to 44.1 LSB, from the model's own transfer with the
bit weights that its block run then gives), and the range bit left out of the reset (logic_reset
31, logic_bench 138).

The drawn cells pass their own configurations in the same CI run (SIGNOFF PASS, zero DRC errors in
KLayout's deck and Magic's full rules, LVS matched). Their ports are pin shapes. The buffer's
planted fault (Mz's gate strapped to vbp) was caught by LVS.

| Configuration | Row | Limit | Figure | Area | Wiring |
|---|---|---|---|---|---|
| `signoff/buffer_ota.toml` | follower_phase_margin, 0.3 V in, gain 1, 2 pF | at least 55 deg | 62.2 deg at fs_hot_low | 8537 um2 | 1018 fF |
| `signoff/bias_core.toml` | core_startup, 10 us supply ramp | at most 10 us | 1.83 us at ff_hot | 1121 um2 | 90 fF |

The input pair misses its design target of 50 mV over vdsat at code 16 at fs_hot_low (+24 mV),
where INL is met at nominal and across mismatch. That target stands in `signoff/pending`, which CI
prints. The design notes give the headroom budget, the crossings of the specification's ranges,
which run outside CI (`make crossings`), the schematic against the extracted core, and the model's
way to its agreement.

![buffer_ota](doc/plots/buffer_ota.png) ![bias_core](doc/plots/bias_core.png)

## Build and test

```
make          # synthesises the register, types out the generated netlists, draws the core
make test     # pytest, then signoff run on each configuration in signoff/
```

Longer runs outside CI, whose results are in the design notes and the datasheet: `make crossings`,
`make headroom`, `make nulling`, `make inl-mismatch` (INL over 100 mismatch samples at fs_hot_low), `make plots`, `make model-sweep` (the model over all 256 codes in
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
| layout/ | Magic Tcl scripts of the drawn core, buffer_ota and bias_core |
| rtl/ | `dac8_ctrl.sv`, the register |
| model/ | `dac8.va`, the Verilog-A model |
| flow/ | the register's OpenROAD flow: configuration, SDC, run script |
| scripts/ | the register's Yosys script and its SPICE type-out, the layout plot, the model sweep and the datasheet plots |
| benches/ | ngspice decks, their measurement scripts, the generated register stimuli, and `crossings.toml` (corners outside CI) |
| signoff/ | `dac8.limits.toml` (the specification's rows, a locked copy), `dac8.toml`, one analog configuration a drawn cell, `pending` |
| tests/ | pytest for the scripts; `cases/` (inputs written here), `faults/` (planted bugs) |
| doc/ | datasheet, design review, design notes, `plots/` |
