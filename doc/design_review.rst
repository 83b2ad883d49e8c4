Design review
=============

The architecture was reviewed twice before and during the first transistor cut, and the first cut
once more at the crossings of the specification's ranges. Each finding below names the case that
failed, the fix carried into the design, and the test or run that covers it. Rows whose covering
part is not built yet are on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 20 um2 input pair and mirror give an offset sigma of 3.4 to 4.3 mV against 2 mV.
     - serious
     - Pair of about 160 um2 a device over a mirror of 80 to 120 um2, design sigma 1.7 mV.
     - ``offset_sigma`` row, 50 samples at each of the four corners
   * - DR2
     - The large pair puts about 0.3 pF on the inverting input, which costs about 16 degrees
       behind the divider tap in gain 2, and makes a 50 ns pole on a 150 kohm ladder.
     - serious
     - Capacitor across Rtop compensates the divider. Ladder unit near 72 kohm.
     - ``phase_margin`` row in gain 2, ``settling`` row, ``loop.crossover_mhz``
   * - DR3
     - Code 16 in gain 1 at ff_hot_low puts the second stage in its linear region, its gate
       rises about 75 mV, and code 16 lands at 46.8 mV (INL about -3.7 LSB).
     - serious
     - Second stage at a low current density, so its gate rises at most about 45 mV.
       Saturation judged by vdsat plus 50 mV.
     - ``dnl`` and ``inl`` rows at ff_hot_low in gain 1, and the linearity bench over codes
       16 to 40 at ff_hot_low (design notes)
   * - DR4
     - At 37.5 mV the second-stage gm halves and the replica-biased Rz no longer cancels the
       output pole, while a mid-scale loop bench would not see it.
     - serious
     - The loop bench runs at the input levels of codes 16, 128 and 239 in each gain.
     - ``phase_margin`` row
   * - DR5
     - A dead bias core leaves the output near a constant, which a relative settling
       criterion reads as settled.
     - serious
     - Absolute targets from a DC operating point at code 128. The run length is printed when
       a target is never met.
     - ``startup`` row, and the planted fault that removes the start-up branch
   * - DR6
     - Drawing only the pair, Mz, Cc, replica and bias leaves the second stage, mirror and
       output source on estimated parasitics, though they set the non-dominant poles.
     - serious
     - The whole buffer_ota and bias_core are drawn and extracted.
     - ``signoff/buffer_ota.toml`` and ``signoff/bias_core.toml`` (DRC, LVS, extraction), and
       every dac8 bench on the extracted core
   * - DR7
     - A freely running 50 MHz clock over 50 us of whole-circuit transient costs 10 to 20
       minutes a corner.
     - serious
     - The clock pulses only at load events and windows are just longer than settling.
     - bench times in the design notes, CI time
   * - DR8
     - The headroom probes ran at half the pair current. At fs, 85 C, 1.62 V the pair at
       37 mV has less room than at ff_hot_low.
     - minor
     - Tail vdsat at most 0.15 V. fs and sf crossings added.
     - ``make crossings``, ``make headroom``
   * - DR9
     - A magnitude printed for the offset row spreads by 0.6 sigma and reads a true 3.3 mV
       as 2.0 mV.
     - minor
     - The offset bench prints the signed offset.
     - offset bench
   * - DR10
     - The settling budget used a single pole and the tt slew rate.
     - minor
     - GBW designed to 10 MHz or more at ss_cold.
     - ``settling`` row at ss_cold
   * - DR11
     - The reset code 0 saturates the buffer, so a whole-circuit measure that counts it reads a
       false error.
     - minor
     - The top bench measures only loaded codes from 16 to 239.
     - top bench
   * - DR12
     - The plan counted ten ladder switches. There are nine.
     - minor
     - Text corrected.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A loop bench that drives the non-inverting input stiffly was said to hide about 19
       degrees of lag from the pair's coupling of inn to inp behind the ladder. The loop bench
       run both ways (the stiff one in scratch, inp on an ideal source) showed the opposite in
       this design: with the ladder, gain 1 at code 128 has 71.1 degrees at tt and 67.0 at
       ff_hot, against 68.9 and 57.9 with inp driven stiffly. The
       coupling lowers the crossover more than it adds lag.
     - did not hold
     - The loop bench drives inp from the real ladder, switches and 100 ohm reference at codes
       16, 128 and 239 all the same, since that is the circuit in the chip.
     - ``phase_margin`` row
   * - R2-2
     - Evenly spaced top-bench codes (16, 48, ..., 239) all have low nibbles 0000 or 1111, so
       crossed low bits between register and ladder pass every row.
     - serious
     - The top bench loads 16, 17, 18, 20, 24, 96, 160 and 239, which tell every bit apart. Its
       script fails the run when the outputs are not in code order and takes the step from the
       end codes.
     - ``function`` and ``step`` rows, ``tests/test_top.py``, ``tests/test_stimulus.py``
   * - R2-3
     - Settling, phase margin and start-up are required on extracted layout, but kind models
       judges whatever netlist it is given, so the schematic could pass them.
     - serious
     - The core is drawn, and every dac8 bench (settle, loop and startup among them) takes the
       extracted buffer_ota and bias_core at every corner. A missing layout leaves the row
       unmeasured, which fails.
     - settle, loop and startup benches in ``signoff/dac8.toml``, whose buffer_ota and
       bias_core carry ``layout`` keys
   * - R2-4
     - Settling measured against the end of a short window reads a tail that misses the band as
       settled.
     - serious
     - The settle bench takes its final values from DC operating points of a second analog chain
       at codes 16 and 239 in gain 2, and prints the window length when the output does not
       enter and stay in the band.
     - ``settling`` row

Review of the first transistor cut
----------------------------------

The first cut, with every row met at tt, ss_cold, ff_hot and ff_hot_low, was run outside CI at
the crossings of the specification's ranges with the linearity, loop, offset and startup benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - At fs, 85 C, 1.62 V with resistors and capacitors low, INL is 2.51 LSB in gain 2 and
       2.00 LSB in gain 1. At code 15 the output-side pair device has 0.117 V of source-drain
       voltage against a vdsat of 0.149 V, and the loop crossover at code 16 falls to 1.5 MHz.
       In this kit fs is slow NMOS against fast PMOS, the worst case for the pair's drain
       headroom at the bottom of the input range.
     - serious
     - The corner fs_hot_low is locked. The mirror goes to 80/1 and the second stage to 720/1,
       so that both pair drains sit level and about 45 mV lower at 37.5 mV in. The headroom
       budget and what sizing cannot close are in the design notes.
     - every row at fs_hot_low in CI, ``make headroom``, ``make crossings``
   * - CR2
     - At ff_hot_low in gain 2, code 16 reads 70.3 mV against 75 mV and INL bows to 0.385 LSB,
       the same mechanism as CR1 in a milder form.
     - minor
     - Mended with CR1.
     - ``inl`` row at ff_hot_low
   * - CR3
     - The nulling replica holds Rz near its typical value but does not follow 1/gm6, because the
       second stage runs in weak inversion, and the comparison with a fixed gate left out the
       low-supply hot corners.
     - minor
     - The comparison runs at all five CI corners from a committed target.
     - ``make nulling``, design notes
   * - CR4
     - The bias current moves with the supply (14.1 to 15.5 uA between 1.62 and 1.98 V at ff,
       85 C). No row binds it, but it sets slew, phase margin and supply current.
     - minor
     - Line sensitivity stated in the design notes. The mirror keeps L = 1, because the slew,
       margin and supply figures leave room.
     - ``startup`` bench operating points at the CI corners and crossings

Review of the signed-off design
-------------------------------

The design that first gave SIGNOFF PASS on every configuration (commit 81f78ac) was read again
with its own decks re-run under mismatch, at other seeds and cold at the high supply.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - INL was judged at nominal only. At fs_hot_low in gain 1 on the extracted core, 20
       mismatch samples gave INL from 0.60 to 1.25 LSB, five over 1 LSB. The bottom codes hang
       on v1 being level with d2 while M6 is in its linear region, and the DC loop gain at code
       16 was 13 dB there.
     - serious
     - The NMOS gate level is lowered (SR2), and INL across mismatch is a row of its own.
     - ``inl_mismatch`` row (20 samples at fs_hot_low, both gains), ``make inl-mismatch`` (100
       samples, design notes)
   * - SR2
     - The headroom budget moved margin only through the pair, although max(v1, d2) enters the
       bottom end alone.
     - serious
     - Mirror 192/1.25, M6 1440/0.75 and M11 132/0.75 in 6 um fingers, which lowers v1 and d2
       at code 16 at fs_hot_low from 451 to 411 mV, and Cc 2.5 pF for the phase margin that
       the larger gates cost.
     - ``inl`` rows at fs_hot_low, ``make headroom``, the budget in the design notes
   * - SR3
     - The drawn fingers fell in other model bins than the schematic's single devices, most
       devices sat on bin edges, and nf is binned by total width. Extraction moved INL by 0.06
       LSB and offset sigma by 17 to 20 %, and a second mismatch draw gave 1.86 mV.
     - moderate
     - The schematic is typed out as one instance a drawn finger, and the mirror, M6 and M11
       lengths sit inside one bin. The pair and the PMOS on vbp keep theirs, with the reason in
       the design notes.
     - ``tests/test_buffer_ota.py``, the schematic-against-extracted table, offset on two draws
   * - SR4
     - At -40 C, 1.98 V the start-up detector sank less than the pull-up, so kick stayed high and
       xst3 fed up to 166 nA into vbn. No corner was cold at the high supply, and the ramp's
       figure cannot see a branch left on.
     - moderate
     - Detector 1.5/1.5, 5.9 to 7.3 times the pull-up there. A start from a dead core at full
       supply beside the ramp.
     - ``startup_kick`` and ``dead_start`` rows, the fault ``no_startup_branch_dead_start``,
       cold high-supply crossings in ``make crossings``
   * - SR5
     - The linearity deck took about 54 s a run and 5,900 of CI's 9,100 CPU seconds, and the
       INL row adds 40 runs.
     - moderate
     - The deck steps the code in a transient, 1 ms a code, so each code starts from the last
       one's solution. 15 to 23 s a run against 28 to 93 s, the figures within 1e-7 LSB of the
       DC sweep's.
     - CI's time in the README and the design notes
   * - SR6
     - The model was compared only on the step that its gate-charge grid was calibrated on. With
       CI's parameter cards the same step in gain 1 missed 15 % at tt (17.0 %) and fs_hot_low
       (20.6 %), and ``make model-sweep`` gave an INL of 2.32 LSB at fs_hot_low in gain 1 against
       0.80 on transistors.
     - serious
     - The grid is gone. The gate charge comes from a charge run of the pair, the ladder's
       dynamics and bit weights from the ladder's own runs, and the network's capacitance on out
       is told apart from Ctop. The model is compared on steps that no fit uses, and its static
       transfer against the transistors'.
     - ``model_settling_gain1`` and ``model_settling_carry`` rows, the ``model_static`` stretch
       row (design target 0.5 LSB)
   * - SR7
     - The mirror's output conductance was counted twice at v1, 1.71 to 1.76 times the fitted
       conductance, because the fitted r1 already held it. With r1 corrected alone, ss_cold read
       15.3 %.
     - serious
     - The open-loop fit separates the pair's drain conductance, which reaches the diode side
       through the common source, from the rest at v1. The rest matches the mirror copy's own
       slope within 4 % at every corner, so the model carries the mirror's part with the mirror
       and the pair's with the pair, each once. ``model_settling`` is met at every corner.
     - pytest of the open-loop fit; ``model_settling`` row
   * - SR8
     - The model fault changed only a wire load in ``cells/dac8.spice``, which no block run of
       the model reads, so the model's parameters and figures did not move.
     - medium
     - The model takes each bit's weight from the ladder. ``ladder_series_digits`` types the
       series unit behind bit 7 with its digits transposed, which moves the weights in the
       parameter card and the model's own DNL. ``ladder_wire_unit`` stays, aimed at the
       agreement row.
     - ``model_dnl`` row and its ``[[fault]]``
   * - SR9
     - The logic bench allowed 1 LSB against the ideal code, so a swapped LSB was caught only
       through the model's own static error.
     - low
     - Each output is judged against the model's static output at its code and range, from an
       operating point a code, within 0.25 LSB.
     - pytest with b0 and b1 swapped
   * - SR10
     - An input with no input delay passed the flow's untimed-path guard.
     - low
     - Every input port but the clock must have a timed max and min path at both corners, and
       every output a timed path to it.
     - pytest with the input delay of ``load`` taken out of a copy of the SDC
   * - SR11
     - A model step that never settled counted as agreeing, because the band was taken about
       the waveform's own last value.
     - low
     - Each step is judged against the operating point at its final code, and an output still
       outside the band at the end of its window fails the run.
     - pytest of the settling measure with a flat waveform
   * - SR12
     - The drawn cells had labels but no pin shapes, and their supplies only as labels on the
       tap rings, so a level above or a LEF could not find them.
     - minor
     - Every port of the five drawn cells is a pin shape made with ``port make``, and vdd and
       vss are metal-1 pins along the cells' rings or rails.
     - the cells' GDS, read back for pin layers (design notes), and their LVS
   * - SR13
     - A ladder drawn with a symmetric bit-7 leg does not cancel a gradient, because the series
       unit behind that leg carries the same weight with the other sign. At code 128 the DNL
       moves by -63.7 LSB per unit fractional change in each of bit 7's units, +63.7 in s6,
       +16.2 in each of bit 6's and +15.7 in s5 (ideal switches). Orders that follow the
       symmetric rule gave up to 0.20 LSB with a 0.5 % gradient.
     - serious
     - The unit order is a weighted centroid, computed from the sensitivities at the seven major
       carries by the script that the layout reads.
     - ``make ladder-gradient`` on the extracted ladder (design notes), pytest of the order
   * - SR14
     - LVS does not compare resistor bodies, and every ladder and divider row is a ratio, so a
       length error common to every unit passes LVS and every row.
     - moderate
     - One absolute row on a resistance in each resistor cell's configuration.
     - ``ladder_resistance`` and ``rtop_resistance`` rows
   * - SR15
     - No row bounds supply rejection. On the 10 us ramp at ff_hot the output stays 2.8 mV high
       while the core runs, because each input's gate couples about 0.19 pF to the pair's
       n-well at vdd, about -21 dB at 1 MHz.
     - minor
     - A PSRR bench at code 239 in both gains, its curve in the datasheet.
     - ``psrr`` bench with its design-target rows at 1 kHz, 100 kHz and 1 MHz
   * - SR16
     - dead_start starts from an idealised dead state (vbn at 0, kick at vdd). On the ss_cold
       ramp the core's nodes sit elsewhere before it starts, and the pull-up's inner nodes carry
       currents below the 1 pA abstol.
     - minor
     - abstol of 1 fA in the start-up decks, and a second release from the nodes that the
       supply ramp leaves in the core where its current last reads under 1 % of its live value.
     - ``dead_start_ramp`` row; abstol in the ``startup``, ``dead_start``, ``dead_start_ramp``,
       ``branch`` and ``core_startup`` decks
   * - SR17
     - startup_kick runs ff with resistors low twice (ff_hot and ff_hot_low) and never fs with
       resistors high, which gives the highest kick (11.06 against 8.53 mV).
     - minor
     - fs at -40 C and 1.98 V with resistors and capacitors high in the crossings.
     - ``make crossings`` (corner ``fs_cold_high_rc_high``)

Review of the modes plan
------------------------

The plan for power-down and range change was worked through on scratch decks of the schematics
before it was built, except MR8, found after. Each finding was taken into the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - Pulling v1 high to let M6 clamp out turns mp1 on backwards, because inp sits at 0 V with
       every leg at vss. The pull-up then feeds mp1, the tail, mp2 and the mirror: 73 uA at
       ss_cold to 195 uA at ff_hot. A weak pull-up leaves v1 at 0.44 V at fs, 85 C.
     - serious
     - v1 pulled to vss, so M6 is off, and out clamped by an NMOS of its own.
     - ``standby_current`` and ``power_down_entry`` rows
   * - MR2
     - vz tied high draws 11 to 35 uA through M10 and M11. Tied low, cz floats on Cc and is
       carried to about -0.7 V when out falls from 1.12 V, which forward-biases Mz's junction.
     - moderate
     - vz pulled low, and cz held by a switch of three clamp fingers. The switch takes cz to a
       threshold below vdd rather than to vss, for the wake-up (design notes).
     - ``standby`` bench prints cz's lowest level at entry
   * - MR3
     - Holding kick low in power-down makes every wake-up wait for the pull-up's 0.1 to
       0.3 uA: the core reaches 95 % after 0.82 us at ss_cold against 0.43 us from the dead
       state.
     - moderate
     - kick left to its pull-up, which takes it to vdd, and xst3's path opened by a series
       NMOS gated by not-pd. The planted fault ``no_xst3_switch`` leaves that switch out.
     - ``wake_up`` row, and the fault caught by ``standby_current``
   * - MR4
     - wake_up and range_change judged against the run's final value cannot fail. A core that
       never restarts leaves out at 0 V, which reads settled at once, and so does a range bit
       that never reaches the gain network.
     - serious
     - Targets from operating points with pd low at the same code and range (the other range
       for a range change), overshoot against the same target, and the window's length where
       the band is never held.
     - ``wake_up``, ``range_change`` and their overshoot rows; pytest of ``benches/modes.py``
       with flat waveforms
   * - MR5
     - A running clock alone breaks the standby limit: nine flops at 50 MHz take about 10 uA.
     - moderate
     - Standby current defined with clk stopped. The datasheet gives the clock's cost per MHz.
     - ``standby`` bench, which also runs a 10 MHz burst with pd high
   * - MR6
     - The reference current is not zero in power-down: the nine vref switches leak 0.47 nA
       at tt to 50 nA at ff_hot.
     - minor
     - Reported beside the standby current.
     - ``standby`` bench
   * - MR7
     - The wake-up budget used 7 V/us, which dates from Cc of 2.05 pF. With 2.5 pF it is about
       5.5 V/us at ss_cold.
     - minor
     - Budget corrected.
     - ``wake_up`` row
   * - MR8
     - The clock's cost per MHz, from the kit cells' netlists without junction areas or wiring,
       was labelled extracted; the kit's Liberty gives about 0.2 uA per MHz.
     - minor
     - Labelled schematic, Liberty figure beside it.
     - datasheet power-down table

Findings covered by the model, the register checks and the flow
---------------------------------------------------------------

The model, the register's bench, reset test and flow change no block of the architecture, so they
had no review of their own. They cover these findings:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Tag
     - How these parts cover it
   * - DR7
     - Records too long for CI run on the model: ``make model-sweep`` runs all 256 codes in both
       gains at every corner of a model run. The model bench and its static comparison take about
       80 s a corner each, and CI's total time is in the README.
   * - DR11
     - The logic bench loads codes 0 to 255 but judges the model's output only at codes 16 to
       239, 4 us after each change. The reset test counts unknown outputs in and after reset, and
       the planted fault ``range_not_reset`` leaves the range bit out of the reset.
   * - CR1
     - The model carries the pair's drain room at the bottom of the range, with the common
       source's offset taken at codes 16 and 128, so its falling edge at fs_hot_low follows the
       transistors' (``model_settling`` row), and its static output stays within the
       ``model_static`` design target there.
