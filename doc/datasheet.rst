dac8 datasheet
==============

dac8 is an 8-bit voltage-mode R-2R digital-to-analog converter for SKY130 with a buffered output
and two output ranges. It sets the transmit power ramp and the driver bias of a low-power radio
transceiver. A register takes the code and the range at a clock edge. Each code bit switches one
2R leg of a res_high_po ladder between a 0.6 V reference and ground through NMOS switches, and a
two-stage Miller OTA buffers the ladder output at a gain of 1 or 2 into a 2 pF load. The OTA's
zero-nulling resistor is a triode NMOS whose gate is set by a replica branch on a constant-gm
bias, so that the nulling zero follows process and supply. Every analog block is drawn and is
characterised from its extracted layout.

Figures below come from the sign-off run that `.ci/run` made on a clean clone of commit 1d627e6 on 2026-12-27
(``signoff run signoff/dac8.toml``, its ``spec/values.csv`` and run folders), unless a table says
otherwise. Each figure is marked with its source:

* extracted: the ladder, switches, gain network, buffer and bias core simulated from their
  extracted layout, with estimated wire loads between them and the register from its kit cells'
  netlists, without junction areas or wiring,
* schematic: every block from its schematic, the register from its kit cells' netlists,
* model: the Verilog-A model ``model/dac8.va`` with parameters taken at the same corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for the register, switch drivers, buffer and bias
   * - vref
     - input
     - 0.6 V
     - ladder reference, driven through about 100 ohm. Its current is not part of
       the supply current.
   * - clk
     - input
     - CMOS, up to 50 MHz
     - register clock
   * - rst_n
     - input
     - CMOS
     - asynchronous reset, active low: code 0, gain 1
   * - load
     - input
     - CMOS
     - sampled at a rising clk edge; high loads code and range
   * - code[7:0]
     - input
     - CMOS
     - straight binary code
   * - range
     - input
     - CMOS
     - 0: gain 1 (2.344 mV steps), 1: gain 2 (4.688 mV steps)
   * - pd
     - input
     - CMOS, asynchronous
     - high: power-down. out is held at 0 V and the register keeps its contents
   * - out
     - output
     - 37 mV to 1.12 V
     - buffered output, specified into 2 pF

Register
--------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Field
     - Reset
     - Function
   * - code (8 bits)
     - 0
     - ladder code, loaded with load high at a rising clk edge
   * - range (1 bit)
     - 0
     - output range, loaded with the code

Codes 16 to 239 are specified. The output at the reset code is near 0 V and is not specified. A
change of range at code N moves the output by N x 2.344 mV, and settles as a code step does (range
change below).

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 52

   * - Mode
     - pd
     - out
     - Blocks
   * - normal
     - low
     - code x 2.344 mV x gain
     - all running
   * - power-down
     - high
     - held at 0 V by an NMOS clamp
     - bias core and buffer off, every ladder leg at vss, register and range as loaded

pd acts at once and needs no clock. It is not a register bit, so rst_n, load and clk act as in
normal mode, and a code or range loaded while pd is high is on out after pd falls. When pd falls,
the bias core restarts through its start-up branch and the buffer drives out to the loaded code.
The standby current is given with clk stopped, because each MHz of clock costs more supply current
than the whole converter leaks in power-down. The kit's Liberty puts the nine flops' clock at
about 0.2 uA per MHz. The reference draws only the leakage of its nine switches. With pd high
during a supply ramp from 0 V, out follows the supply while vdd is below about 0.55 V, because
neither the clamp nor the bias core's pull-ups conduct there, and is held at 0 V above it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - junction temperature
     - -40
     - 27
     - 85
     - C
   * - reference vref, from 100 ohm
     -
     - 0.6
     -
     - V
   * - load on out
     -
     - 2
     -
     - pF
   * - clk frequency
     -
     -
     - 50
     - MHz

The corners behind the tables are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high), ff_hot (ff, 1.98 V, 85 C, low), ff_hot_low (ff, 1.62 V, 85 C, low) and
fs_hot_low (fs, 1.62 V, 85 C, low). Typical is tt, and minimum and maximum are over the five.

Electrical characteristics
--------------------------

Specified codes 16 to 239, load 2 pF, reference 0.6 V through 100 ohm.

.. list-table::
   :header-rows: 1
   :widths: 26 24 9 9 9 8 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - resolution
     -
     -
     - 8
     -
     - bits
     -
   * - step size
     - gain 1, gain 2
     -
     - 2.344, 4.688
     -
     - mV
     - design
   * - DNL
     - gain 1
     - 0.087
     - 0.096
     - 0.108
     - LSB
     - extracted
   * - DNL
     - gain 2
     - 0.088
     - 0.096
     - 0.110
     - LSB
     - extracted
   * - INL, endpoint
     - gain 1
     - 0.114
     - 0.129
     - 0.411
     - LSB
     - extracted
   * - INL, endpoint
     - gain 2
     - 0.095
     - 0.099
     - 0.196
     - LSB
     - extracted
   * - INL, endpoint, across mismatch
     - 20 mismatch samples at fs_hot_low, both gains, worst
     - 
     - 
     - 0.506
     - LSB
     - extracted
   * - monotonic with DNL within 0.5 LSB
     - 100 mismatch samples, ss_cold, gain 1
     - 1.00
     - 
     - 
     - share
     - extracted
   * - input-referred offset, sigma
     - 50 mismatch samples at each corner, untrimmed
     - 1.49
     - 1.51
     - 1.54
     - mV
     - extracted
   * - settling to 2.3 mV
     - step 16 to 239 and back, gain 2, worse edge
     - 0.303
     - 0.376
     - 0.454
     - us
     - extracted
   * - phase margin
     - codes 16, 128 and 239, both gains, worst
     - 64.1
     - 69.4
     - 
     - deg
     - extracted
   * - loop crossover
     - code 128, gain 1
     - 5.18
     - 6.94
     - 8.89
     - MHz
     - extracted
   * - loop crossover
     - code 128, gain 2
     - 2.55
     - 3.42
     - 4.38
     - MHz
     - extracted
   * - start-up
     - after the supply reaches 1.62 V on a 10 us ramp from 0 V, code 128
     - 0.01
     - 1.05
     - 1.85
     - us
     - extracted
   * - start-up from a dead core
     - supply at its full value, core released from vbp at vdd and vbn at 0 V, code 128
     - 0.285
     - 0.331
     - 0.444
     - us
     - extracted
   * - start-up from the ramp's dead state
     - supply at its full value, core released from the nodes that a 10 us ramp leaves in it
       where its current is under 1 % of its live value, code 128
     - 0.610
     - 0.641
     - 0.923
     - us
     - extracted
   * - supply current
     - without the reference current, clk stopped, worse of code 239 in gain 2 and code 16 in
       gain 1
     - 
     - 95.7
     - 
     - uA
     - extracted
   * - INL through the register
     - eight loaded codes from 16 to 239, both gains
     - 0.035
     - 0.064
     - 0.350
     - LSB
     - extracted
   * - step error through the register
     - against 2.344 mV and 4.688 mV
     - 0.273
     - 0.293
     - 0.305
     - %
     - extracted
   * - model settling against the transistors
     - the settling step above, worse edge
     - 3.2
     - 3.2
     - 9.2
     - %
     - model and extracted

The settling minimum is the smallest worse edge over the corners (ff_hot). The single fastest
edge is at tt, 0.252 us. The start-up branch's kick node, with the core running at -40 C and
1.98 V, where its pull-up is strongest, sits at 7.9 to 9.7 mV over the five processes (extracted). Supply current
is given at tt only, as the specification states it. The supply current at ff_hot, where no limit
applies, was not part of the run.

Power-down, wake-up and range change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Code 239 loaded in gain 2, load 2 pF. Each time is judged against the operating point with pd low
at the code and range that out must reach, with a band of 2.3 mV.

.. list-table::
   :header-rows: 1
   :widths: 26 24 9 9 9 8 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - supply current in power-down
     - pd high, clk stopped, reference current apart
     - 0.0258
     - 0.0306
     - 0.548
     - uA
     - extracted
   * - reference current in power-down
     - the nine switches' leakage
     - 0.0218
     - 0.456
     - 45.1
     - nA
     - extracted
   * - clock current in power-down
     - per MHz of clk, load low, register from its kit-cell netlists (no junction areas or
       wiring), so it understates the drawn cells
     - 0.0591
     - 0.0797
     - 0.112
     - uA/MHz
     - schematic
   * - power-down entry
     - pd rising to out below 2.3 mV
     - 0.0277
     - 0.0309
     - 0.0422
     - us
     - extracted
   * - wake-up
     - pd falling to out within 2.3 mV, worst of: after a supply ramp with pd high, after a
       20 ns pd pulse, after 3 us of power-down
     - 0.420
     - 0.596
     - 0.866
     - us
     - extracted
   * - wake-up overshoot
     - beyond the operating point, of the step, worst of the three
     -
     - 0.7
     - 3.5
     - %
     - extracted
   * - range change
     - gain 1 to 2 and 2 to 1, worse edge
     - 0.24
     - 0.298
     - 0.315
     - us
     - extracted
   * - range change overshoot
     - worse edge
     -
     - 3.2
     - 5.9
     - %
     - extracted

Supply rejection
~~~~~~~~~~~~~~~~

From vdd to out at code 239, with the code bits and range driven from vdd as the register drives
them. The pair's n-well sits at vdd, so each input couples to the supply and the rejection falls
above the loop's bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 26 24 9 9 9 8 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - PSRR
     - 1 kHz, gain 1
     - 75.1
     - 78.9
     -
     - dB
     - extracted
   * - PSRR
     - 1 kHz, gain 2
     - 57.5
     - 64.0
     -
     - dB
     - extracted
   * - PSRR
     - 100 kHz, gain 1
     - 37.5
     - 39.2
     -
     - dB
     - extracted
   * - PSRR
     - 100 kHz, gain 2
     - 36.8
     - 38.7
     -
     - dB
     - extracted
   * - PSRR
     - 1 MHz, gain 1
     - 17.7
     - 19.3
     -
     - dB
     - extracted
   * - PSRR
     - 1 MHz, gain 2
     - 17.4
     - 18.9
     -
     - dB
     - extracted

Register timing and area
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Figure
     - Conditions
     - Value
   * - setup slack, worst
     - 50 MHz, 5 ns port budgets, slow and fast Liberty, 5 % derate, routed
     - 8.17 ns
   * - hold slack, worst
     - the same
     - 0.241 ns
   * - routing and antenna violations
     - routed register
     - 0
   * - buffer_ota area
     - drawn
     - 8537 um2
   * - bias_core area
     - drawn
     - 1137 um2
   * - r2r_ladder area
     - drawn
     - 27028 um2
   * - ladder_switch area, one of nine
     - drawn
     - 143 um2
   * - gain_network area
     - drawn
     - 5199 um2

The register's figures come from ``flow/run.py`` in the same CI run. The areas come from the
analog configuration of each cell in that run.

Model
-----

``model/dac8.va`` is the converter in Verilog-A for OpenVAF (``make`` compiles it to
``build/model/dac8.osdi``). In ngspice it is loaded with ``pre_osdi`` and placed as::

    N1 out fb fb vref range b0 b1 b2 b3 b4 b5 b6 b7 pd vdd vss dac8model
    .model dac8model dac8

fb and inn (the third pin) are apart so that a loop bench can break the buffer loop, and a
converter joins them. The code bits, the range and pd are analog levels judged against vdd / 2,
so the register is not part of the model, and pd high takes the ladder's legs to 0 V as the
register does. The parameters default to the typical converter without its
offset. The ``model`` bench writes the parameters of each corner to ``parameters.spice`` in its
run folder, and ``make model-sweep`` runs all 256 codes in both gains at every corner from them.
The model is continuous in time.

The model takes every parameter from block runs of the buffer, bias core, gain network and ladder
at each corner, and is compared with the transistors (extracted core) on events that no fit uses.
Its figures from the same sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - fs_hot_low
   * - settling against the transistors, 16 to 239 and back, gain 2 (%)
     - 3.2
     - 7.4
     - 6.4
     - 7.6
     - 9.2
   * - the same step in gain 1 (%)
     - 2.0
     - 9.9
     - 3.8
     - 3.4
     - 6.2
   * - 120 to 136 and back across the major carry, gain 2 (%)
     - 9.2
     - 13.6
     - 6.7
     - 8.8
     - 7.5
   * - phase margin of the model's loop, worst of codes 16, 128, 239 in both gains (deg)
     - 69.8
     - 72.2
     - 66.2
     - 65.6
     - 64.4
   * - the same on transistors, extracted (deg)
     - 69.4
     - 71.9
     - 66.0
     - 65.4
     - 64.1
   * - static output against the transistors, worst of codes 16 to 239, both gains (LSB)
     - 0.13
     - 0.10
     - 0.16
     - 0.12
     - 0.14
   * - wake-up time against the transistors, pd falling at 239 in gain 2 (%)
     - 5.4
     - 0.5
     - 11.7
     - 7.6
     - 8.7
   * - DNL of the model's transfer, both gains (LSB)
     - 0.020
     - 0.014
     - 0.025
     - 0.029
     - 0.079

Within codes 16 to 239 the model holds the static output to 0.16 LSB of the transistors' and their
phase margin to 0.4 degrees, and its settling time to 15 % on full-scale and 16-code steps. Below
code 16, where the second stage leaves saturation, its small-signal parameters are extrapolated
from their fits at codes 128 and 16, and it has not been compared with the transistors there.
Settling figures of steps whose undershoot sits near the 2.3 mV band are the least certain: the
carry step's falling edge at ss_cold moves by 20 % or more for a 20 % change in any one of several
capacitances. In power-down the model holds out at 0 V through the clamp's resistance (about
310 ohm at tt) and its bias currents at zero. After pd falls its currents follow a bias state with
a delay and a time constant fitted to the bias core's own restart at the same corner, and v1's
capacitance follows its level, so its wake-up time holds to the transistors' within the row's
20 %. The early part of its wake-up differs: the transistors' out first rises by about 0.2 V,
where the model's dips to about -0.14 V. The model does not show the start on a supply ramp,
and it has no noise. The linearity figures above come from the transistors.

Typical characteristics
-----------------------

The curves come from ``make datasheet``, which reads the sign-off run of commit 1d627e6 (copied
into ``build/ci/1d627e6``) and runs the model sweep from its parameters.

.. figure:: plots/transfer_curve.png

   Transfer curve at tt in both gains, model.

.. figure:: plots/dnl_inl.png

   DNL and endpoint INL against code at tt and at fs_hot_low, the corner with the worst INL,
   extracted.

.. figure:: plots/step.png

   Gain-2 step from code 16 to 239 and back at tt and ss_cold, extracted and model.

.. figure:: plots/loop.png

   Loop gain and phase at code 128 in both gains at tt and ss_cold, extracted.

.. figure:: plots/startup.png

   Output and core current on a 10 us supply ramp at tt and ss_cold, extracted.

.. figure:: plots/psrr.png

   Supply rejection from vdd to out at code 239 in both gains at tt and ff_hot, extracted.

.. figure:: plots/buffer_ota.png

   Drawn buffer_ota.

.. figure:: plots/bias_core.png

   Drawn bias_core.

.. figure:: plots/r2r_ladder.png

   Drawn r2r_ladder, 25 units and two dummies in the weighted-centroid order.

.. figure:: plots/ladder_switch.png

   Drawn ladder_switch, one of the nine in the column.

.. figure:: plots/gain_network.png

   Drawn gain_network.
