Design notes
============

These notes keep the runs that back the design choices and the failures met on the way, each with
its cause and fix. Every analog block is drawn. Runs on ``signoff/dac8.toml`` before commit
7620a26 simulate the extracted buffer_ota and bias_core with the ladder, switches and gain network
from their schematics, and runs from that commit on simulate all five blocks from their extraction.
The register is simulated from its typed-out kit cells throughout. Runs with ``--schematic`` use
the schematics throughout. Runs named
scratch were plain ngspice decks or copies of the project outside the repository, with the same
model files, and are not repeated by CI. Unless a run names another commit, it was made on commit
5ed5255.

Input range at the fs corner
----------------------------

At code 16 the ladder sits at 37.5 mV and the output-side pair device's drain is the second-stage
gate (v1), the other one's the mirror's diode (d2). At code 239 the ladder sits at 560 mV and the
tail must stay out of its linear region. Both ends share the pair's source-gate voltage, so the
headroom at the two ends of the range sums to

   vdd - 522.5 mV - (Vsg at the top - Vsg at the bottom) - max(v1, d2) - vdsat(pair) - vdsat(tail)

where the bottom is worst at fs, 85 C, 1.62 V and the top at sf, -40 C, 1.62 V. With the pair's
n-well at vdd the body effect makes Vsg larger at the bottom than at the top, which helps both ends.
The design target is 50 mV over each device's own vdsat at both ends, a sum of 100 mV.

.. list-table:: Headroom budget in gain 2, mV (``make headroom``, the first cut from a scratch deck)
   :header-rows: 1

   * - Term
     - First cut
     - Commit 7839560
     - Now
   * - vdd
     - 1620
     - 1620
     - 1620
   * - input range
     - -522.5
     - -522.5
     - -522.5
   * - Vsg at sf_cold_low, code 239, less Vsg at fs_hot_low, code 16
     - -268
     - -275
     - -278
   * - max(v1, d2) at fs_hot_low, code 16
     - -498
     - -451
     - -411
   * - vdsat of the pair at fs_hot_low
     - -170
     - -158
     - -154
   * - vdsat of the tail at sf_cold_low
     - -101
     - -101
     - -99
   * - sum of the two margins
     - 61
     - 112
     - 155
   * - margin at the bottom (pair), at the top (tail)
     - -68, 129
     - -17, 129
     - 24, 131

The first cut had its mirror at 40/2 and its second stage at 360/1, which put d2 about 20 mV above
v1 and both near 0.5 V at fs, 85 C. Commit 7839560 had the mirror at 80/1 and the second stage at
720/1, which brought v1 level with d2 at code 16 in gain 1, where the second stage is in its
linear region. With both drains level the two pair devices stay alike even near the edge of
saturation, and the offset that a pair in its linear region adds cancels to first order.

Moving headroom from the top to the bottom through the pair needs a larger pair Vsg at both ends,
which only a denser pair gives, and in moderate inversion its vdsat rises almost as fast. Scratch
runs of the headroom deck with the pair at 56/2.86 and 40/4 (same area, with the mirror at 80/1
and the second stage at 360/1) raised the bottom by 9 and 17 mV and cost the top 27 and 60 mV. A
regular-threshold pfet_01v8 pair moves Vsg by about 0.4 V, past the top's room.

The NMOS gate level is the term that moves the bottom alone. max(v1, d2) appears only in the
bottom margin, because the tail's room at code 239 depends on the input and the pair's Vsg, not
on the gates of the mirror and the second stage. Lowering both gates together, with v1 kept level
with d2, gives the pair its drain room back at no cost to the top. The mirror is now 32 fingers
of 6/1.25 a side (192/1.25), the second stage 240 fingers of 6/0.75 (1440/0.75) and the replica
M11 22 fingers of 6/0.75 (132/0.75), which keeps M11 at M6's current density. v1 and d2 at code 16
fell from 451 to 411 mV at fs_hot_low, and the pair's margin there went from -17 to +24 mV. It is
still below the 50 mV design target, which stays in ``signoff/pending`` with this figure. The
limit that binds there is INL, met at nominal and across mismatch (below).

Every length is off the model's bin edges for the devices that hold the bottom balance
(nfet_01v8_lvt has L edges at 0.5, 1 and 2 um and W edges at 5, 5.05 and 7 um, so 6 um fingers at
0.75 and 1.25 um sit inside one bin). The schematic is typed out by ``cells/buffer_ota.py`` as one
instance a drawn finger, so the schematic and the extraction use the same bins. The linearity
deck at fs_hot_low gives the same INL from both to within 2 nV, where the old schematic and its
extraction differed by 0.06 LSB.

The pair (10/2 fingers) and every PMOS on vbp (8/1 fingers, the bias diode included) keep their
lengths, although 1 and 2 um are pfet_01v8_lvt bin edges. The PMOS on vbp are all one finger
size, so their ratios hold in whichever bin that finger falls. For the pair, the buffer's sweep
at fs_hot_low with the pair's fingers at 1.98, 2.0 and 2.02 um moved the tail node by 0.9 mV and
INL by 0.004 LSB, so the model is continuous across that edge and no margin depends on the side
of it that the pair falls.

Sizings tried on the schematic at fs_hot_low, as one instance a finger, with the buffer, gain
network and bias core alone and the input swept through one ladder unit over the ladder's levels
of codes 16 to 239 (a scratch deck run by ``signoff sim --schematic``). Offset sigma is over the
50 samples of the offset row, and the phase margin is the worst of the loop bench over both gains
and codes 16, 128 and 239 at tt, ff_hot_low and fs_hot_low:

.. list-table::
   :header-rows: 1

   * - Mirror, M6, M11, Cc
     - INL gain 1, gain 2 (LSB)
     - Offset sigma, tt and fs_hot_low (mV)
     - Phase margin (deg)
   * - 80/1, 720/1, 66/1, 2.05 pF (commit 7839560, as 5/1 and 6/1 fingers)
     - 0.80, 0.65
     - 1.67, 1.73
     - 68.2
   * - 108/0.75, 960/0.75, 90/0.75, 2.05 pF
     - 0.53, 0.47
     - not run
     - not run
   * - 144/0.75, 1296/0.75, 120/0.75, 2.05 pF
     - 0.39, 0.36
     - not run
     - 61.0
   * - 180/0.75, 1620/0.75, 150/0.75, 2.05 pF
     - 0.32, 0.28
     - not run
     - 55.4
   * - 144/0.75, 1296/0.75, 120/0.75, 2.3 pF
     - 0.39, 0.36
     - 1.71, 1.79
     - 65.6
   * - 288/1.5, 1296/0.75, 120/0.75, 2.3 pF
     - 0.74, 0.30
     - 1.27, 1.27
     - 55.3
   * - 240/1.25, 1296/0.75, 120/0.75, 2.3 pF
     - 0.66, 0.19
     - 1.47, 1.49
     - 58.5
   * - 192/1.25, 1440/0.75, 132/0.75, 2.5 pF (the design)
     - 0.40, 0.17
     - 1.45, 1.48
     - 61.6

A denser mirror and second stage lower both gates, but their gate capacitance sits on the mirror
pole and on v1, so the phase margin falls. The mirror's own mismatch sets most of the offset:
doubling the mirror's area took the sigma from 1.79 to 1.27 mV, and doubling the pair's took it to
1.40 mV. A longer mirror at the same W/L also sits lower, since this kit's lvt threshold falls
with length. The design takes the mirror to 1.25 um for offset, M6 to 240 fingers to bring v1 back
level with d2, and Cc to 2.5 pF for the phase margin, which costs about 0.08 us of settling at
ss_cold.

.. list-table:: Headroom at both ends of the input range, mV (``make headroom``, schematic, worse gain)
   :header-rows: 1

   * - Corner
     - Pair Vsd, code 16
     - Pair vdsat
     - Pair margin
     - Tail Vsd, code 239
     - Tail vdsat
     - Tail margin
   * - tt
     - 379
     - 107
     - 272
     - 572
     - 150
     - 422
   * - ss_cold
     - 435
     - 71
     - 364
     - 279
     - 98
     - 180
   * - ff_hot
     - 326
     - 146
     - 180
     - 849
     - 209
     - 640
   * - ff_hot_low
     - 275
     - 144
     - 131
     - 553
     - 203
     - 350
   * - fs_hot_low
     - 178
     - 154
     - 24
     - 598
     - 216
     - 382
   * - ss, 85 C, 1.62 V
     - 367
     - 121
     - 246
     - 434
     - 168
     - 265
   * - sf, -40 C, 1.62 V
     - 537
     - 71
     - 466
     - 230
     - 99
     - 131
   * - sf, 85 C, 1.62 V
     - 464
     - 117
     - 348
     - 392
     - 160
     - 232
   * - fs, -40 C, 1.62 V
     - 238
     - 90
     - 147
     - 451
     - 129
     - 322
   * - ff, 85 C, 1.62 V, R and C high
     - 267
     - 126
     - 142
     - 577
     - 174
     - 404
   * - ss, -40 C, 1.62 V, R and C low
     - 439
     - 81
     - 359
     - 263
     - 115
     - 148
   * - tt, 1.62 V
     - 352
     - 105
     - 247
     - 426
     - 147
     - 279
   * - tt, 1.98 V
     - 404
     - 108
     - 297
     - 720
     - 153
     - 568
   * - tt, -40 C, 1.98 V
     - 440
     - 82
     - 358
     - 632
     - 118
     - 515
   * - ss, -40 C, 1.98 V
     - 489
     - 77
     - 412
     - 563
     - 110
     - 453
   * - sf, -40 C, 1.98 V
     - 591
     - 74
     - 517
     - 519
     - 104
     - 415
   * - fs, -40 C, 1.98 V
     - 286
     - 92
     - 194
     - 749
     - 135
     - 615

Buffer and nulling resistor
---------------------------

The nulling resistor Mz (nfet_01v8_lvt 2.5/1) takes its gate from a replica branch: a 5 uA copy
of the bias current flows through a small diode (M10, 0.42/1) stacked on a copy of the second
stage at its own current density (M11, 22 fingers of 6/0.75). The replica sets Mz's overdrive
from the second stage's gate voltage, so Rz holds its value over process, supply and temperature.
Mz and M10 keep L = 1, a bin edge, because no balance hangs on them: the phase margin is flat for
Rz between about 5 and 7 kohm, and a scratch sweep of Mz's width from 1.8 to 2.5 um moved the
worst margin by less than 2 degrees (61.0 to 62.8, with M6 at 1296/0.75 and 2.05 pF).

``make nulling`` compares the replica with Mz's gate tied to a fixed 1.2493 V, the replica's value
at tt (the fixed-gate buffer is typed out into ``build/`` from the cell by a sed line in the
Makefile). Both runs use the schematics. Rz is 1/gds of Mz at a 0.3 V input in gain 1. The phase
margin is the worst over both gains and codes 16, 128 and 239 (loop bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm6 (mS)
     - Rz, replica (kohm)
     - Rz, fixed (kohm)
     - Phase margin, replica (deg)
     - Phase margin, fixed (deg)
   * - tt
     - 1.45
     - 5.20
     - 5.20
     - 68.2
     - 68.2
   * - ss_cold
     - 1.17
     - 5.43
     - 7.69
     - 71.3
     - 76.2
   * - ff_hot
     - 1.79
     - 5.00
     - 4.66
     - 64.1
     - 63.3
   * - ff_hot_low
     - 1.61
     - 5.36
     - 4.59
     - 63.6
     - 61.7
   * - fs_hot_low
     - 1.66
     - 5.11
     - 6.68
     - 61.6
     - 63.8

The replica holds Rz within -4 % and +4 % of its tt value, where the fixed gate lets it move from
-12 % to +48 %. Note that Rz does not follow 1/gm6, which moves by -19 % to +24 % because M6 runs
in weak inversion. The replica moves the phase margin by at most 4.9 degrees against a fixed gate
(ss_cold, where the fixed gate's higher Rz helps), and the fixed gate is worse than the replica by
1.9 degrees at ff_hot_low. These figures are from the schematic on commit 5ed5255. Commit 7839560,
with the smaller mirror and second stage and 2.05 pF of Cc, had 67.9 to 77.0 degrees.

Bias core
---------

The bias core is a beta multiplier with K = 4 and a 16.7 kohm res_high_po resistor. Its supply
current (both branches and the start-up pull-up, startup bench operating points on commit
7839560) is:

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - 1.62 V (uA)
     - 1.80 V (uA)
     - 1.98 V (uA)
   * - tt, 27 C
     - 9.99
     - 10.64
     - 11.29
   * - ff, 85 C
     - 14.07
     -
     - 15.54

The line sensitivity is about 34 %/V at tt and 29 %/V at ff, 85 C, because the drains of xm3 and
of the K units follow the supply while xm4 and xm1 are diodes. Over the CI corners the current
ranges from 6.9 uA (ss_cold) to 15.5 uA (ff_hot). The mirror keeps L = 1. A longer mirror would
lower the sensitivity, but supply current (95.7 uA at tt against 160 uA), phase margin and
settling leave room at every corner, so it was not needed.

Start-up detector
~~~~~~~~~~~~~~~~~

The start-up branch is a pull-up of four 0.42/16 pfet_01v8 in series with their gates at vss,
which lifts the kick node, a detector xst2 (nfet_01v8_lvt, gate on vbn) that pulls kick low once
the core conducts, and xst3, which feeds vbp into vbn while kick is high. The pull-up is
strongest cold at the high supply, so the detector is sized there. xst2 is 1.5/1.5, inside one
bin (W 1 to 3 um, L 1 to 2 um). Scratch operating points of the schematic core, with kick held at
0.2 V for the pull-up's current and a copy of xst2 on the live vbn for its own:

.. list-table:: -40 C, 1.98 V
   :header-rows: 1

   * - Process
     - Pull-up (nA)
     - xst2 (nA)
     - Ratio
     - kick (mV)
     - kick with the old 0.42/4 (mV)
   * - tt
     - 267.7
     - 1758
     - 6.57
     - 8.8
     - 1330
   * - ss
     - 244.0
     - 1614
     - 6.62
     - 8.6
     - 1416
   * - ff
     - 295.7
     - 1906
     - 6.45
     - 9.1
     - 1196
   * - sf
     - 241.5
     - 1770
     - 7.33
     - 7.9
     - 738
   * - fs
     - 295.2
     - 1738
     - 5.89
     - 9.8
     - 1437

With the old 0.42/4 detector (on the 4 um bin edge) the ratio was 0.75 to 0.94, kick sat at 0.74
to 1.44 V, and xst3 fed up to 166 nA into vbn, which raised the core current by up to 20 % on the
extracted core at ss, -40 C, 1.98 V. A sweep of xst2's width put the ratio of three at a kick of
17 to 23 mV, so the ``startup_kick`` row bounds kick at 20 mV at -40 C, 1.98 V on every CI corner
(``benches/branch.sp``, an operating point of the core loaded by the buffer). The kick level has a
bench of its own rather than a line in the ramp bench, because the planted fault removes the
branch, and a probe of kick would then void the ramp bench's run instead of failing its row. The detector still
lets a dead core start: at a dead vbn it leaks 26 pA at ff, 85 C, 1.98 V and 24 pA at 1.62 V,
against 260 nA and 125 nA from the pull-up, and kick rises to the supply.

Above 1.62 V the ramp's startup figure is mostly the rest of the ramp (1.848 us at ff_hot is 10 us
less 8.18 us, plus 30 ns). ``benches/dead_start.sp`` therefore starts the core from a dead state
(``.ic`` on vbp and vbn) with the supply already at its full value and times the same absolute
targets as the ramp bench. It prints the run's length when a target is never met, when the live
operating point has no current or when the core was not held dead (more than 1 uA at release).
With the branch removed it gives 20 us, the run's length, at tt and ss_cold, while at 85 C the
core without its branch starts on leakage within 2.1 to 4.3 us.

.. list-table:: Extracted core on commit 5ed5255 (``signoff sim signoff/dac8.toml startup branch dead_start``; the crossings from ``benches/crossings.toml``)
   :header-rows: 1

   * - Corner
     - Ramp start-up (us)
     - kick at -40 C, 1.98 V (mV)
     - Dead start (us)
   * - tt
     - 1.05
     - 8.81
     - 0.343
   * - ss_cold
     - 0.07
     - 9.67
     - 0.445
   * - ff_hot
     - 1.844
     - 7.95
     - 0.266
   * - ff_hot_low
     - 0.014
     - 7.95
     - 0.317
   * - fs_hot_low
     - 0.014
     - 8.53
     - 0.323

The cold, high-supply crossings are in the crossings table below.

Linearity
---------

Figures from the CI run of commit 4793e43 (linearity and top benches at the five CI corners,
extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL gain 1, gain 2 (LSB)
     - INL gain 1, gain 2 (LSB)
     - Whole-circuit INL (LSB)
   * - tt
     - 0.096, 0.096
     - 0.126, 0.095
     - 0.063
   * - ss_cold
     - 0.087, 0.087
     - 0.111, 0.091
     - 0.034
   * - ff_hot
     - 0.107, 0.108
     - 0.174, 0.101
     - 0.113
   * - ff_hot_low
     - 0.107, 0.108
     - 0.185, 0.099
     - 0.128
   * - fs_hot_low
     - 0.107, 0.110
     - 0.406, 0.205
     - 0.347

fs_hot_low is the corner that binds, for the reasons in the first section. Commit 81f78ac, with
the mirror at 80/1 and M6 at 720/1, gave INL 0.800 and 0.667 LSB there and 0.731 LSB through the
register. The schematic, now one instance a drawn finger, gives the extracted figures at fs_hot_low
to within 2 nV.

Across mismatch the ``inl_mismatch`` row runs the linearity bench at fs_hot_low in both gains on
20 fixed-seed samples, and every sample must hold the specification's 1 LSB. In the CI run of
commit 4793e43 gain 1 gave 0.325 to 0.509 LSB (worst at sample 5) and gain 2 at most 0.292 LSB. The
same 20 draws on commit 81f78ac gave 0.60 to 1.25 LSB in gain 1, five of them over 1 LSB.
``make inl-mismatch`` runs the same bench on 100 samples at fs_hot_low in both gains, from the row
of that name in ``benches/crossings.toml``. On commit 1b1d333 every one of the 200 runs held: INL
0.311 to 0.515 LSB in gain 1 (mean 0.416, worst at sample 63) and 0.163 to 0.328 LSB in gain 2
(mean 0.249), every sample monotonic. The run took about 22 minutes on 8 cores.

Without mismatch the largest DNL steps at the other corners, about 0.09 to 0.11 LSB, fall where bit
0 toggles under many set bits. They come mostly from the 100 ohm reference source, whose drop
changes with the current that the code draws: a tt gain 1 deck of the first cut run in scratch with
the source at 1 mohm had its largest DNL step at 0.038 LSB. The drawn switches (four and two
6.5 um fingers) are 68.8 ohm to the reference and 51.8 ohm to ground at ss_cold with 3.8 uA through
each, 0.044 % and 0.033 % of a 2R leg (``signoff sim signoff/ladder_switch.toml switch_ron``).

Linearity bench CPU time
------------------------

The linearity bench steps the code in a transient. Each bit is a pulse source, shaped as the bit
of a counter that starts at code 16, and reaches its switch through a kit buf_2 as before. A code
is held for 1 ms behind a 100 ns edge and sampled 0.5 ms after the edge, about 500 times the
settling time that the specification allows. The steps grow to 250 us, so every node is at its
operating point when it is sampled. The truncation error check is turned off (trtol 1e6), because
only the settled samples are read, and the deck sets gear integration itself, because trapezoidal
integration rings at steps this long. A code then costs about 22 time steps.

At commit 81f78ac the bench was a DC sweep in half codes. Under the HSPICE compatibility that
signoff's ngspice start-up file selects, ngspice solves every point of a DC sweep from scratch and
not from the previous point. At tt in gain 1, 304 of the 448 points needed dynamic gmin stepping,
and raising itl2 to 1000 left that count unchanged. An idle event-driven instance in the deck puts
the sweep on ngspice's mixed-signal path, which does start from the previous point. That deck took
14 s at tt in gain 1, but 53 s at ss_cold and 75 s at ff_hot, because Newton from the previous
code failed at about 40 % of the points at ss_cold. It was not kept.

Both decks were run with the extracted buffer and bias core of commit 81f78ac, and with the same
models, corners and mismatch draws. The runs of the new deck are ``signoff sim signoff/dac8.toml linearity`` with
``--corner tt``, ``--corner ss_cold,ff_hot,ff_hot_low`` (both with ``--samples 0``),
``--corner fs_hot_low --samples 20`` and ``--corner ss_cold --samples 20 --at gain=1``. The old
deck ran through ``signoff sim`` at tt and at ss_cold in gain 1 with its 20 samples, the latter
from a scratch copy of the configuration that names the deck of commit 81f78ac. At the other
corners and samples it ran in scratch: each run folder's deck, with the deck body of commit
81f78ac, by hand under the run's ngspice start-up file.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL gain 1, gain 2, DC sweep (LSB)
     - DNL gain 1, gain 2, transient (LSB)
     - INL gain 1, gain 2, DC sweep (LSB)
     - INL gain 1, gain 2, transient (LSB)
   * - tt
     - 0.09554, 0.09610
     - 0.09554, 0.09610
     - 0.13562, 0.09150
     - 0.13562, 0.09150
   * - ss_cold
     - 0.08716, 0.08754
     - 0.08716, 0.08754
     - 0.11351, 0.08850
     - 0.11351, 0.08850
   * - ff_hot
     - 0.10717, 0.10823
     - 0.10717, 0.10823
     - 0.24201, 0.10201
     - 0.24201, 0.10201
   * - ff_hot_low
     - 0.10681, 0.10824
     - 0.10681, 0.10824
     - 0.27219, 0.10450
     - 0.27219, 0.10450
   * - fs_hot_low
     - 0.17024, 0.11299
     - 0.17024, 0.11299
     - 0.79961, 0.66719
     - 0.79961, 0.66719

Over the 20 mismatch samples of the inl_mismatch row (fs_hot_low, both gains) and 20 samples at
ss_cold in gain 1 (the first draws of dnl_yield), compared sample by sample, the largest
difference between the decks was 2.1e-8 LSB in DNL, 5.7e-9 LSB in INL and 8.6e-8 LSB in the output
at any code. Without mismatch it was 2.1e-8, 1.5e-8 and 2.8e-8 LSB. In gain 1 at fs_hot_low both
decks give INL from 0.598 to 1.245 LSB over the samples.

The time of a run is the user CPU time of its deck run alone by hand (``ngspice -b`` under the
run's start-up file), two runs at a time on a machine shared with other simulations (load average
8 to 10 on 8 cores). The transient runs are 3 to 5 times faster in gain 1 and 1.5 to 3 times in
gain 2, where the DC sweep needed fewer gmin steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC sweep, gain 1, gain 2 (s)
     - Transient, gain 1, gain 2 (s)
   * - tt
     - 71.0, 37.1
     - 20.1, 19.8
   * - ss_cold
     - 68.0, 54.6
     - 18.5, 18.6
   * - ff_hot
     - 92.5, 34.9
     - 22.8, 22.5
   * - ff_hot_low
     - 52.0, 32.3
     - 16.4, 16.5
   * - fs_hot_low
     - 77.2, 28.4
     - 15.4, 15.7
   * - fs_hot_low samples (median)
     - 75.9, 29.5
     - 15.3, 15.2

The median over fs_hot_low samples is of 19 and 20 old runs and of 3 new runs in each gain. The
whole ss_cold command with 20 samples in gain 1 took 1906 s of user CPU time with the DC sweep and
404 s with the transient. At the times above, the 150 linearity runs of a CI run (100 dnl_yield
samples, 40 inl_mismatch samples and 10 corner runs) come to about 2,700 CPU seconds, against
about 7,300 for the DC sweep's 110 runs.

Not run with either deck: mismatch samples at tt, ff_hot and ff_hot_low, ss_cold samples in gain
2, dnl_yield's samples 21 to 100, a second seed, the schematic netlists, ``make crossings`` and
CI.

On the resized buffer of commit 5ed5255, the transient gives the DC sweep's DNL and INL at
fs_hot_low to five decimals (0.10731 and 0.40647 LSB in gain 1, 0.10977 and 0.20452 LSB in gain 2),
and four such runs at once took 33 s of wall time.

Crossings
---------

``make crossings`` runs the linearity, offset, loop, startup, branch, dead-start and settle benches
once at the crossings of the specification's ranges, from ``benches/crossings.toml``, whose corners
stay out of the configurations that CI runs. The cold crossings at the high supply are there for
the start-up detector, whose pull-up is strongest there. Resistors and capacitors are nominal
unless stated. Every figure is met. Offset is the systematic input-referred offset without
mismatch, the kick is the branch bench's at the crossing's own temperature and supply, and the
other figures are the worst over both gains and the bench's codes.

.. list-table:: Extracted core, commit 5ed5255
   :header-rows: 1

   * - Crossing
     - DNL (LSB)
     - INL (LSB)
     - Offset (mV)
     - Phase margin (deg)
     - Start-up (us)
     - kick (mV)
     - Dead start (us)
     - Settling (us)
   * - ss, 85 C, 1.62 V
     - 0.093
     - 0.156
     - -0.47
     - 67.0
     - 0.05
     - 3.7
     - 0.38
     - 0.390
   * - sf, -40 C, 1.62 V
     - 0.099
     - 0.120
     - -0.16
     - 70.5
     - 0.05
     - 3.3
     - 0.39
     - 0.424
   * - sf, 85 C, 1.62 V
     - 0.092
     - 0.152
     - -0.60
     - 68.7
     - 0.05
     - 3.5
     - 0.32
     - 0.397
   * - fs, -40 C, 1.62 V
     - 0.099
     - 0.129
     - -0.08
     - 67.6
     - 0.03
     - 4.5
     - 0.40
     - 0.404
   * - ff, 85 C, 1.62 V, R and C high
     - 0.081
     - 0.164
     - -0.65
     - 72.4
     - 0.05
     - 4.8
     - 0.29
     - 0.464
   * - ss, -40 C, 1.62 V, R and C low
     - 0.117
     - 0.141
     - -0.06
     - 64.0
     - 0.01
     - 3.3
     - 0.42
     - 0.340
   * - tt, 1.62 V
     - 0.096
     - 0.133
     - -0.35
     - 68.8
     - 0.05
     - 3.9
     - 0.37
     - 0.395
   * - tt, 1.98 V
     - 0.096
     - 0.123
     - -0.34
     - 69.4
     - 1.87
     - 8.1
     - 0.33
     - 0.355
   * - tt, -40 C, 1.98 V
     - 0.099
     - 0.111
     - -0.13
     - 69.2
     - 1.87
     - 8.8
     - 0.34
     - 0.361
   * - ss, -40 C, 1.98 V
     - 0.100
     - 0.111
     - -0.06
     - 68.3
     - 1.87
     - 8.6
     - 0.36
     - 0.368
   * - sf, -40 C, 1.98 V
     - 0.099
     - 0.111
     - -0.17
     - 70.6
     - 1.87
     - 7.9
     - 0.28
     - 0.366
   * - fs, -40 C, 1.98 V
     - 0.099
     - 0.115
     - -0.08
     - 68.0
     - 1.87
     - 9.8
     - 0.33
     - 0.356

The run took 11 min 53 s on 8 cores, shared with other work. On commit 7839560, before the
detector was resized, the cold crossings at the high supply were not run, and the first cut, run
the same way at fs, 85 C, 1.62 V before that corner was locked, missed INL (2.51 LSB in gain 2),
as the design review records.

Drawn core
----------

Every analog block is a Magic Tcl script in ``layout/`` that places the kit's device generators
(``make layout`` writes the GDS into ``build/layout``). The scripts source ``layout/primitives.tcl``,
which holds the drawing steps that they share: rectangles, wires along a centreline, vias, tap
bands and rings, a generator's device at a given origin, and a pin. Each cell has its own analog configuration, whose
rows simulate the extracted cell with its neighbours from their schematics, and whose DRC
(KLayout's deck and Magic's full rules) and LVS must pass. Every port is a pin shape made with
``port make``, and vdd and vss are metal-1 pins along each cell's rails or rings (finding SR12).
Read back from the GDS of commit 7620a26 with KLayout (scratch script), the pin layers hold one
shape a port in every cell: buffer_ota inp and inn on metal 2, out and vbp on metal 3; bias_core
vbp on metal 3; r2r_ladder leg0 to leg7, term and lad on metal 2; ladder_switch d and leg on metal
2, vref on metal 3; gain_network out and range on metal 3, fb on metal 4; vdd and vss on metal 1
in each. The ladder's inner nets and the switch's gates carry labels without pins.

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching
     - Area (um2)
     - Wiring (fF)
   * - buffer_ota
     - PMOS current sources in 8/1 fingers, the bias diode's unit. Pair in 10/2 fingers, common
       centroid with dummies. Mirror in 6/1.25 fingers, two rows of 32 with dummies, ABBA over
       BAAB, so that a gradient in either direction cancels. M6 and M11 in 6/0.75 fingers in six
       rows, M11's 22 fingers spread among M6's 240. Cc as two 25 um MIM squares. Substrate ring
       with tap bands below the mirror and across the second stage, n-tap ring round the n-well.
     - 8537
     - 1018
   * - bias_core
     - K units round M1 in one row with dummies. xm4 and xm3 as single 8/1 fingers side by side
       with dummies. Resistor as one res_high_po snake of four 18.21 um segments. Substrate ring
       and n-tap ring, the n-well grown 0.4 um round its devices.
     - 1137
     - 91
   * - r2r_ladder
     - 25 straight units of 1.41/311 and a dummy at each end in one row at a 2.7 um pitch, every
       unit in one orientation with identical heads, in the weighted-centroid order below.
       Substrate ring.
     - 27028
     - 165
   * - ladder_switch
     - The inverter and the break-before-make gates in one row of single fingers, the switches in
       6.5 um fingers (four to vref, two to vss) with an m2 bar on every strip row. Rails at the
       top (vdd) and bottom (vss), so that the column mirrors every other copy. vref is a metal-3
       strap from the bottom edge to the top.
     - 143
     - 39
   * - gain_network
     - Rtop and Rbot as snakes of eight 39.54 um fingers (311 um extracted) side by side in one
       orientation, a dummy snake each side, heads at the bottom. Ctop a 12.1 um MIM square with
       its bottom plate on out, the low-impedance node. Substrate ring, n-well ring round the
       range inverter's PMOS.
     - 5199
     - 59

The areas and wiring capacitances come from ``signoff run`` on each cell's configuration in the CI
run of commit 4164e31. bias_core grew from 1121 um2 (90 fF) when its n-well was grown by 0.4 um in
place of 0.265 um, which had broken Magic's diff/tap.10 rule once its rings were drawn as tap
bands. The three cells drawn last have these rows of their own:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - fs_hot_low
   * - r2r_ladder
     - ladder_dnl, at lad through the nine switch schematics, codes 16 to 239 (LSB)
     - 0.15
     - 0.096
     - 0.088
     - 0.109
     - 0.108
     - 0.109
   * - r2r_ladder
     - ladder_resistance, output resistance against one kit unit at tt (%)
     - 12.5
     - 0.026
     -
     -
     -
     -
   * - ladder_switch
     - switch_ron, the worse switch against its 2R leg (%)
     - 0.07
     - 0.039
     - 0.044
     - 0.044
     - 0.054
     - 0.076
   * - ladder_switch
     - switch_bbm, threshold less the highest level both gates reach together (V)
     - at least 0.1
     - 0.383
     - 0.568
     - 0.209
     - 0.275
     - 0.355
   * - gain_network
     - divider_ratio, gain-2 ratio error, worse of codes 16 and 239 (%)
     - 0.1
     - 0.054
     - 0.049
     - 0.060
     - 0.071
     - 0.084
   * - gain_network
     - rtop_resistance, against one kit unit at tt (kohm)
     - 62.9 to 80.9
     - 71.9
     -
     -
     -
     -

switch_ron is a row at ss_cold alone, because the specification sizes every switch against the
ladder's matching at 1.62 V, slow, -40 C. Its other figures come from ``signoff sim
signoff/ladder_switch.toml switch_ron`` at all five corners, where fs_hot_low gives 0.076 %, above
the 0.07 % of a 2R leg's mismatch sigma. The ladder's DNL row takes 0.15 LSB, what is left of the
0.5 LSB limit after three sigma of the units' mismatch at code 128 (0.34 LSB). Its worst steps
(code 225) are bit 0 toggling under many set bits, from the reference's 100 ohm. The absolute rows
hold the drawn length, which LVS does not compare (finding SR14): the kit's res-high and res-low
files move res_high_po by +-0.125 (``res_high_po__var``), and the kit's unit of 1.41/311 is 71.90
kohm at tt. The planted faults ``ladder_series_digits`` (series unit behind bit 7 drawn at 131 um)
and ``divider_short_fingers`` (divider fingers at 29.54 um) are caught by ladder_dnl (44.0 LSB) and
by rtop_resistance (53.5 kohm). Across 30 mismatch samples at tt (scratch run of the divider bench),
the gain-2 ratio error reached 0.191 % and 7 samples exceeded 0.1 % (sigma about 0.07 %), from the
units' own mismatch. That spread is a gain error of at most half an LSB at full scale, and no row
of the specification bounds gain error.

Schematic against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rows on the schematic against the extracted core, from ``signoff sim signoff/dac8.toml settle loop
startup supply offset`` with and without ``--schematic`` on commit 5ed5255 (offset with 50
mismatch samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Phase margin (deg)
     - Start-up (us)
     - Offset sigma (mV)
     - Supply current (uA)
   * - tt
     - 0.343, 0.373
     - 68.2, 69.2
     - 1.05, 1.05
     - 1.45, 1.40
     - 95.7, 95.7
   * - ss_cold
     - 0.445, 0.449
     - 71.3, 71.8
     - 0.05, 0.07
     - 1.43, 1.39
     -
   * - ff_hot
     - 0.282, 0.302
     - 64.1, 65.6
     - 1.85, 1.84
     - 1.46, 1.41
     -
   * - ff_hot_low
     - 0.301, 0.322
     - 63.6, 65.0
     - 0.01, 0.01
     - 1.46, 1.42
     -
   * - fs_hot_low
     - 0.310, 0.331
     - 61.6, 63.7
     - 0.00, 0.01
     - 1.48, 1.42
     -

Each pair of figures is schematic, then extracted. Settling is 1 to 9 % slower after extraction,
and the phase margin 0.5 to 2.1 degrees higher. The schematic now holds one instance a drawn
finger, so both netlists draw mismatch finger by finger and the offset sigma is within 4 % of
each other, where the old schematic (one device each) read 17 to 20 % lower than its extraction.
A second mismatch draw (``signoff sim signoff/dac8.toml offset --seed 7``) of the extracted core
gives 1.33 to 1.37 mV over the five CI corners (1.35 mV at tt, 1.37 mV at fs_hot_low), against
1.39 to 1.42 mV on the draw that CI uses and the 1.6 mV design target. The
old core gave 1.78 and 1.86 mV on that draw.

The ladder, switches and gain network against their extraction, from ``signoff sim
signoff/dac8.toml linearity settle supply --samples 0`` at the five CI corners on commit d2bac15,
where the three cells were simulated from their schematics (and the switches were 24 and 9 um
single devices), and the CI run of commit 4164e31 with every block drawn. DNL and INL are the
worse gain. The dnl_yield row gave 1.00 in the CI run of commit 5f216ca and 1.00 in that of
4164e31.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - Settling (us)
     - Supply current (uA)
   * - tt
     - 0.0960, 0.0964
     - 0.1261, 0.1290
     - 0.373, 0.375
     - 95.73, 95.73
   * - ss_cold
     - 0.0875, 0.0877
     - 0.1107, 0.1137
     - 0.449, 0.454
     -
   * - ff_hot
     - 0.1081, 0.1085
     - 0.1743, 0.1793
     - 0.302, 0.303
     -
   * - ff_hot_low
     - 0.1079, 0.1084
     - 0.1855, 0.1913
     - 0.322, 0.323
     -
   * - fs_hot_low
     - 0.1098, 0.1103
     - 0.4065, 0.4110
     - 0.331, 0.332
     -

Each pair is schematic, then extracted. The extracted ladder carries its wiring capacitance only,
so its static figures move by the switches and the drawn unit lengths alone: DNL by at most
0.0005 LSB and INL by up to 0.006 LSB. Settling is 0.1 to 1.1 % slower. The supply current does
not change. Across mismatch the worst inl_mismatch sample is 0.589 LSB (fs_hot_low, gain 1,
sample 10) against 0.509 LSB in the CI run of 5f216ca. The switches and the gain network now hold
more devices, each with a draw of its own, and whether the two runs' samples are otherwise the same
draws was not checked.

Ladder unit order
~~~~~~~~~~~~~~~~~

A symmetric bit-7 leg does not cancel a gradient, because the series unit behind that leg (xs6)
carries the same weight with the other sign (finding SR13). With ideal switches the DNL at code
128 moves by -63.71 LSB per unit fractional change in each of bit 7's two units, +63.71 in xs6,
+16.22 in each of bit 6's and +15.64 in xs5. ``layout/r2r_order.py`` solves the ideal ladder for
every unit's sensitivity at the seven major carries (codes 2 to 128) and searches for the order in
which the sensitivities weighted by position sum to zero at every carry. It writes the order to
``layout/r2r_order.tcl``, which the layout script reads and pytest compares with the generator's
output. ``make ladder-gradient`` scales each unit of the extracted ladder by a linear length
gradient of 0.5 % end to end, in both directions, and the same gradient in the schematic's order,
and gives the DNL at the carries at tt with the switch schematic and an ideal reference (commit
7620a26):

.. list-table:: DNL at the major carries under a 0.5 % gradient (LSB)
   :header-rows: 1

   * - Order, gradient
     - 2
     - 4
     - 8
     - 16
     - 32
     - 64
     - 128
   * - none
     - 0.0005
     - -0.0000
     - -0.0010
     - -0.0029
     - -0.0067
     - -0.0144
     - -0.0301
   * - drawn, rising
     - 0.0005
     - -0.0000
     - -0.0010
     - -0.0029
     - -0.0067
     - -0.0144
     - -0.0301
   * - drawn, falling
     - 0.0005
     - -0.0000
     - -0.0010
     - -0.0029
     - -0.0067
     - -0.0144
     - -0.0301
   * - schematic order, rising
     - -0.0011
     - 0.0016
     - 0.0058
     - 0.0127
     - 0.0240
     - 0.0422
     - 0.0696
   * - schematic order, falling
     - 0.0022
     - -0.0016
     - -0.0078
     - -0.0185
     - -0.0375
     - -0.0714
     - -0.1295

In the drawn order the gradient moves no carry by as much as 0.0001 LSB. The -0.030 LSB at code 128 without a
gradient comes from the switches' on-resistance, which adds to every leg but to no series unit.

Switch wiring resistance
~~~~~~~~~~~~~~~~~~~~~~~~

Extraction is capacitance only, so the wiring in series with each switch is worked out from
Magic's SKY130 sheet and contact values (li 12.8, m1 and m2 0.125, m3 0.047 ohm/sq; licon 185,
mcon 9.3, via1 4.5, via2 3.41 ohm) and the contacts counted in the GDS. A 6.5 um strip has 19
licon, 18 mcon and 6 via1, 11.0 ohm (11.15 ohm on a leg strip). The vref switch's three vref strips
carry a quarter, a half and a quarter of its current (4.1 ohm) and its two leg strips half each
(5.6 ohm), with about 0.4 ohm in its via2, metal-3 strap and m2 bars, 10.1 ohm in all. The vss
switch has two vss strips at half each (5.5 ohm), one leg strip with all of it (11.15 ohm) and
about 1.6 ohm in the vss spine, its vias to the rail and the bars, 18.3 ohm in all. With the
on-resistance at ss_cold that gives 78.9 ohm (0.050 % of a 2R leg) and 70.1 ohm (0.044 %), and at
fs_hot_low 105.8 ohm (0.084 %) and 94.6 ohm (0.075 %). The licon contacts set most of it. The vref
strap of the nine-switch column is 2.32 um of metal 3 over about 83 um, 1.7 ohm, and 9 x 4.7 uA
fed from one end leave the far switch about 40 uV low, 0.02 LSB.

Floorplan
~~~~~~~~~

The register on the left drives the column of nine switches (pitch 9.2 um, every other copy
mirrored top to bottom so that rails and wells meet), whose d pins face it on metal 2. The leg pins
leave each switch on its right edge on metal 2 toward the ladder, whose leg and term pins are on
its left edge (the odd legs near the top, the even legs and term near the bottom, where the series
chain turns). lad leaves the ladder's right edge near the top toward the buffer, and the gain
network's out and fb pins face the buffer on its right edge, with range on its left.

Whole-circuit bench CPU time
----------------------------

On commit 7839560, each whole-circuit bench was run alone at each corner with
``/usr/bin/time signoff sim signoff/dac8.toml BENCH --corner CORNER``, eight runs at once on 8
cores, with the extracted core and the typed-out register. The table gives user CPU seconds of the
whole command (extraction, ngspice and the measurement script). Every one is under the 5 minutes a
corner that the plan allows.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - fs_hot_low
   * - top (``tran 10n 40.5u``)
     - 48.7
     - 45.3
     - 41.2
     - 49.5
     - 37.9
   * - settle (``tran 5n 9.5u``, second chain at DC)
     - 33.5
     - 36.8
     - 34.6
     - 30.0
     - 25.2
   * - supply (``tran 10n 8.5u``)
     - 10.1
     - 9.5
     - 10.9
     - 10.2
     - 9.9

CI: ``.ci/run`` on a clean clone of commit f149f6c with an empty HOME on 2026-12-25: ``make test``
took 1363 s on 8 cores, of which sign-off's spec check on ``signoff/dac8.toml`` took 1337 s, its
planted fault 8 s, and the two analog configurations about 10 s each. The 110 linearity runs (100
mismatch samples at ss_cold and ten corner runs) took 92 s each at the median, about 10,000 CPU
seconds in all, twice their time with the schematic buffer, because the extracted buffer has 210
transistors (dummies included) and its wiring capacitance. The same CI run on commit 0e0a614, with
every block from its schematic and four corners, took 379 s.

With the model, logic and flow benches, ``.ci/run`` on a clean clone of commit d191645 with an
empty HOME on 2026-12-25 gave SIGNOFF PASS on all three configurations, and ``make test`` took
1451 s on 8 cores: 1340 s for the spec check on ``signoff/dac8.toml``, which now also holds the
model bench (about 45 s a corner), the logic bench (about 10 s) and the flow (about a minute), and
88 s for its four planted faults. The same run on commit a123564 gave the same figures and
verdicts in 1483 s.

With the resized buffer, the start-up detector's rows and the transient linearity bench,
``.ci/run`` on a clean clone of commit 4793e43 with an empty HOME on 2026-12-25 gave SIGNOFF PASS
on all three configurations, and ``make test`` took 924 s on 8 cores: 699 s for the spec check on
``signoff/dac8.toml``, which now runs 150 linearity runs (100 dnl_yield samples, 40 inl_mismatch
samples and ten corner runs), and 202 s for its five planted faults. The extracted buffer now has
361 devices against 210. A first CI attempt on commit 0fc5f7b, with the linearity deck that kept
its DC sweep under an idle XSPICE instance, was stopped after about 13 minutes, because each
dnl_yield sample at ss_cold took 1.5 minutes or more with that deck.
The same CI run on commit 3135d25, after changes to the documents and one comment, gave the
same ``spec/values.csv`` and SIGNOFF PASS on all three configurations in 1001 s.

With the model's agreement rows, its own loop and transfer, the ``model_static`` bench and a sixth
planted fault, ``.ci/run`` on a clean clone of commit 70ffa0b with an empty HOME on 2026-12-26 gave
SIGNOFF PASS on all three configurations, and ``make test`` took 1277 s on 8 cores: 825 s for the
spec check on ``signoff/dac8.toml`` and 422 s for its six planted faults, two of which rerun the
model bench at five corners. A first run on commit 48af238, with a 3 us window on each of the
model bench's steps, passed every row but counted ``ladder_wire_unit`` as not caught (see the
model bench above).
The same CI run on commit e694968, after changes to the documents, the datasheet plots and the
scripts of ``make model-sweep`` and ``make datasheet``, gave the same ``spec/values.csv`` and SIGNOFF
PASS on all three configurations in 1255 s, and so did the run on commit 5f216ca, which tidies
the model bench's readers, in 1231 s.

With every analog block drawn, ``.ci/run`` on a clean clone of commit 4164e31 with an empty HOME on
2026-12-26 gave SIGNOFF PASS on all six configurations, the three new analog configurations
included, and ``make test`` took 2406 s on 8 cores: 1644 s for the spec check on
``signoff/dac8.toml`` and 689 s for its six planted faults. That is over the 25 minutes that CI is
held to. The same ``.ci/run`` on a clean clone of commit 680673b, the last one before the three
cells were drawn, whose CI run took 1231 s when it was recorded, took 2446 s on this machine the
same day (1605 s for the spec check, 804 s for the faults), so this machine ran the same work
about twice as slowly, and drawing the three cells cost the spec check 2.4 %. In the run of
4164e31 the 150 linearity runs took 64 s each at the median, 9,830 CPU seconds in all, and the
model bench 168 s a corner. The three analog configurations took 10 to 20 s each. A first CI run
on commit 7620a26 was stopped by hand after its pytest and analog configurations had passed. The
same ``.ci/run`` on commit 6903e64, which changes the documents, the datasheet plots and their
captions, gave the same ``spec/values.csv`` and SIGNOFF PASS on all six configurations in 1985 s
(1415 s for the spec check, 510 s for the faults), and so did the run on commit 22e357c, whose
layout scripts draw their wires through the shared primitives (an XOR of the five cells' GDS
against the previous commit's found no difference), in 2792 s (1887 s and 838 s). The time of a
run on this machine varies by up to two fifths between runs of the same work.

With power-down and range change as modes, ``.ci/run`` on a clean clone of commit 91af66f with an
empty HOME on 2026-12-26 gave SIGNOFF PASS on all six configurations, and ``make test`` took
2440 s on 8 cores: 1658 s for the spec check on ``signoff/dac8.toml`` and 710 s for
its seven planted faults. The new benches add five runs each of ``standby``, ``wake_up`` (a 24 us
transient of the whole circuit), ``range_change``, ``dead_start_ramp`` and two of ``psrr`` a
corner, and the new fault reruns ``standby`` at five corners after a rebuild of the layout. A
first CI run on commit 9cdb413 passed every row of the spec check (1696 s) but counted
``no_startup_branch_dead_start`` as not caught (see the dead start below). On another machine,
the run on commit 1d627e6 (the ladder redrawn in a new unit order) gave SIGNOFF PASS on all six
configurations, and ``make test`` took 3819 s: 2581 s for the spec check and 1139 s for the
faults. The run on commit dba357d, which changes the documents and curves, gave the same
``spec/values.csv`` and SIGNOFF PASS on all six in 3631 s (2414 s and 1114 s).

In that run ``offset_sigma`` reads 1.49 to 1.54 mV over the five corners, against 1.39 to 1.42 mV
in the run of 4164e31. On the schematic at tt the offset bench gives 1.592 mV both with and
without the buffer's power-down devices (scratch copies of the project, ``signoff sim`` with
``--schematic``), so those devices add no offset. On the extracted core at tt, seeds 3 and 5 give
1.510 and 1.471 mV. The redrawn buffer's extraction holds the pair and mirror exactly as before
and six more devices, numbered in among them; whether that gives the samples other draws was not
checked. The row's limit is 2 mV.

Behavioural model
-----------------

``model/dac8.va`` is compiled by OpenVAF in ``make``. Its ports are those of dac8_analog with the
bits in place of the register's outputs: fb and inn are apart so that a loop bench can break the
buffer loop, and every instance of the converter joins them. It holds:

* the R-2R ladder as its units, each of resistance rlad with its capacitance cunit split over its
  two ends, clad more on the output, and each switch's level scaled so that every bit gives its own
  measured weight of vref,
* the gain network (Rtop and Ctop, Rbot and the fb node's capacitance in gain 2, the bypass in gain
  1, and cnet, the network's own capacitance on out),
* the input pair as two devices in moderate inversion on a common-source node fed by the tail
  source, whose current sags as the node rises toward vdd. Each device leaves saturation as its
  drain nears the source and carries its own channel-length modulation, so the device on v1 hands
  its drain conductance to the diode's side through the common source,
* the pair's gate charge: a fixed part to fixed nodes (cgb), a fixed part to the source (cgs), and
  the channel's charge, which follows the inversion charge at the source for each device's share of
  the tail current,
* the mirror as a diode node with its gate capacitance and its output's channel-length modulation,
* the Miller branch (Cc and Rz) and the second stage's gate-drain capacitance,
* the second stage in weak inversion against its output source, with its triode factor near vss
  and the channel-length modulation of both devices.

Every conductance is counted once. The conductance at v1 is the pair device's drain conductance,
which the open-loop fit finds through the diode node's response to v1, and the mirror's output
conductance, which the mirror copy gives. Everything is continuous in time, and every reactive
term is ``ddt`` of a charge in a contribution of its own, because OpenVAF turns a capacitance
multiplied onto ``ddt(V)`` into an implicit equation that starts from zero. The parameter defaults
are the tt card of the model bench, with the systematic offset left out, so that an instance
without parameters (the logic bench) is a typical converter without offset.

Two parts stand in for physics that the model does not carry device by device. The bottom of the
range uses blended values: gm1, Rz, gm6 and c2 move from their mid-scale fits to their code-16 fits
with the second stage's triode shape, and stop at 1.31 times that step below the code-16 output
level (37.5 mV in gain 1 lies there), so the model's small-signal response below code 16 in gain 2
is an extrapolation. The ladder's units are lumped, half their capacitance at each end, which fits
the bits' responses from dc to 30 MHz within about 1 % rms, each bit's error counted by its weight.
The drawn ladder's wiring couples the low bits' nodes to lad by 0.2 to 3.4 fF, which the lumped
ladder cannot hold: at 28 MHz bit 0's response at lad is 1.85 times its dc weight against 0.14 on
the schematic (model bench at tt on commit f0ab49f), and a fit that counted every bit alike missed
by 24 %. Bit 0 is 1/256 of the output, so the fit now counts each bit by its share. The bias core is not modelled, so the
model holds the tail and output-source currents of the operating point at every instant.

The ``model`` bench (``benches/model.py``) runs at each corner through the corner's header and the
netlists that sign-off gives it, the five extracted analog blocks. It takes every parameter from these block runs, and no step or other event that
it compares enters a fit:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block run
     - Parameters
   * - buffer_ota, bias_core and gain_network, loop closed for DC through a large inductor and
       opened for AC, at the input levels of codes 128 and 16 in gain 2
     - gm1, the pair's drain conductance, the mirror's gmm and cm from the diode node, c1 and
       cgd6 at v1, gm6, r2 and c2 at out, Rz, by least squares on each node's admittances with
       the Miller current from Cc and the voltages across it. The gain network's own load is
       taken off. The code-16 output conductance gives the second stage's triode shape.
   * - the same with both inputs driven together
     - the common source's capacitance
   * - copies of the Miller capacitors, the tail devices and the mirror devices from the netlist
     - Cc, the tail current against its source-drain voltage, the mirror output against its drain
   * - a copy of the input pair with the capacitors on its gates, drains held at their mid-scale
       levels, one input ramped 0.8 V across the pair in 20 us
     - cgb, cgs and the channel charge, by least squares on both gates' charge
   * - buffer_ota with its second stage cut off, at the output levels of codes 128 and 239
     - the output source's current and its own output conductance
   * - gain_network alone, driven at out in each range
     - Rtop, Rbot (from the lowest frequency), Ctop, the fb node's capacitance, cnet, the bypass
   * - r2r_ladder with its switches, one copy a bit, each fed from its own reference through 100
       ohm
     - each bit's weight, the output resistance, and cunit and clad from the bits' responses
       from dc to 30 MHz

The bench then compares three steps on the model and on the transistors (dac8_analog without the
register), each to its second code and back, loads at 0.2 and 8.2 us, with 1 ns edges through
1 kohm: the specification's gain-2 step from code 16 to 239, the same step in gain 1, and a
16-code step across the major carry at mid-scale in gain 2 (120 to 136), the size of step that a
power ramp makes. Each edge's settling time is taken to 2.3 mV of the operating point at its final
code, the transistors' from the transistors and the model's from the model, and an output still
outside that band at the end of its 8 us window fails the run. The window is that long so that
a ladder node carrying 15 pF (the ``ladder_wire_unit`` fault) still settles within it, at 7.5 us
at ss_cold, and gives a figure. With a 3 us window that fault left the transistors 45 to 72 mV
short of their target, the bench failed, and sign-off counted the fault as not caught. Each
step's figure is the worse edge's difference against the transistors. The bench also prints the model's own phase margin
(Tian's method, as in the loop bench, at codes 16, 128 and 239 in both gains) and the DNL of its
static transfer, from a transient that steps the code every 5 us. It took about 80 s a corner with
the ladder, switches and gain network from their schematics, and 168 s a corner at the median in
the CI run of 4164e31 with every block drawn, most of it in the three transistor steps.

The ``model_static`` bench extracts the same parameters, runs the model's static transfer and the
transistors' (both gains in one transient at the default tolerances, one code a millisecond), and
prints the largest difference over codes 16 to 239 in LSB of each gain. No fault aims at it. The
default tolerances leave up to about 0.04 LSB in the transistors' outputs.

The model's figures at the five CI corners are in the datasheet, and every agreement row is met.
The carry step's falling edge is the least well conditioned of them: the transistors undershoot
the final code by 4.8 mV at ss_cold and the model by 3 to 4 mV, both outside the 2.3 mV band, and
the time to re-enter the band then hangs on the undershoot's last millivolt. In scratch runs of
the model at ss_cold on the second cut below, 20 % on any one of Cc, Ctop, c1, cm, the ladder's unit capacitance or gm6
moved that edge's settling time by 20 to 55 %. It missed at ss_cold on the first three cuts, and
met on the fourth:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cut (``signoff sim signoff/dac8.toml model --corner ss_cold``; the first two on the
       working tree before commit ca1eb93, the third on ca1eb93)
     - gain 2 (%)
     - gain 1 (%)
     - carry (%)
     - phase margin (deg)
   * - 1: conductances split by the open-loop fit, gate charge from the charge run, two lags a
       bit for the ladder
     - 9.7
     - 15.9
     - 16.3
     - 72.3
   * - 2: ladder as its units, cunit and clad from the bits' responses on a grid
     - 9.8
     - 12.0
     - 19.0
     - 72.4
   * - 3: cnet told apart from Ctop in the network fit
     - 9.8
     - 11.3
     - 16.8
     - 72.4
   * - 4: the pair's drain conductance counted in full (cuts 1 to 3 carried half of it), and
       the ladder's capacitances from a simplex search
     - 9.3
     - 12.4
     - 12.6
     - 72.3

With every block drawn, in the CI run of commit 4164e31, the carry step gives 14.3 % at ss_cold,
where the switches' gate charge and the drawn gain network add to the undershoot (failure
"Model agreement at the carry with wide switches").

In cut 2 the model's ladder node follows the transistors' within 1.5 mV from 10 ns after the
carry's edge, so the remaining difference lies in the buffer's recovery. A probe between cuts 3
and 4 on the card of the third, the pair's slope factor set to 1.8 so that its large-signal transfer fits the charge run's
drain currents at ss_cold (rms 0.2 % of the tail current against 0.7 % at 1.3), gave 13.2 % on the
carry step but 17.6 % on the gain-1 step, and was not kept. Cuts 1 to 3 carried half of the pair
device's drain conductance: the fit's gds is the part of it that reaches the diode's side, which
is half, and the model's channel-length modulation had been set from gds alone. A test of the
model's first-stage gain against the fit's structure found it.

The planted fault ``tests/faults/ladder_series_digits.patch`` types the series unit behind bit 7
with its digits transposed (131 um for 311 um). The model takes each bit's weight from the ladder,
so the fault run's parameter cards move (at tt, weight7 0.4156 against 0.4998 and rlad 59.8
against 71.9 kohm) and so does the model's own DNL, 44.0 to 44.1 LSB at code 128 over the five
corners against at most 0.078 LSB (CI run of 4164e31). The patch draws the unit at 131 um in the
ladder's layout script too, and the fault's entry rebuilds the layout, so that the fault run
simulates the extracted ladder with the short unit.

``tests/faults/ladder_wire_unit.patch`` types the wire-load estimate on the ladder output in
picofarads. That estimate sits in ``cells/dac8.spice``, which no block run of the model reads, so
the transistors' ladder node carries 15 pF and the model's does not, and the fault shows that the
agreement row can fail (94.6 to 96.4 % in the same CI run).

Register checks
---------------

The register's own rows run at one corner each, because no transistor corner bears on them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - What it does
   * - ``logic``
     - ``benches/logic.py`` runs the register's RTL in Icarus inside ngspice (``d_cosim``) with
       the model's default (typical) parameters, from a seeded stimulus of directed and random
       sequences, and checks the register bit for bit against a reference written in Python and
       the model's output against the model's own static output at that code and range within
       0.25 LSB at codes 16 to 239, 4 us after the last change. The static output comes from an
       operating point a code in both ranges, in a run of its own with the cosim deck's supply
       and reference, so a swapped or stuck bit fails even on an exact model. It also runs a
       reset testbench in Icarus that drives unknown and random inputs and counts unknown or
       floating outputs in and after reset. A run takes about 9 s, and the largest output error
       is below 1e-7 LSB.
   * - ``flow``
     - ``flow/run.py`` runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast
       (ss_n40C_1v60 and ff_n40C_1v95), a 20 ns clock and a 5 % derate, then times the routed
       layout one corner at a time and runs the router's checker and the antenna check. Every
       input port but the clock must have a timed max and min path from it, and every output a
       timed path to it, at both corners, or the run fails and names the port. Port budgets are
       5 ns on each side. ``flow/README.md`` has the constraints. A run takes about a minute on
       two threads.

Both checks were shown to catch the slips that they were made for, in scratch copies of the
project. With q0 and q1 swapped in the logic deck's bridge, ``signoff sim signoff/dac8.toml logic``
gave 20 failures, each of the 20 affected samples 0.98 to 1.00 LSB from the model's static output,
where the old check against the ideal code had let some through. With the input delay of ``load``
taken out of ``flow/constraint.sdc``, ``signoff sim signoff/dac8.toml flow`` failed at both corners
with "no timed max or min path from input load", while the routed design and its slacks were
otherwise unchanged (setup 12.746 ns, hold 0.2418 ns in the clean run).

Power-down
----------

pd is an asynchronous input. The register forces its eight code outputs low while pd is high
(one ``nor2b_1`` a bit after its flop), so every ladder leg goes to vss through the switch
that is already drawn, and the flops keep the code and range. The gating sits in the register
rather than in the switch, so the nine drawn switches stay as they are. The flow times pd as a
data input (5 ns in and 5 ns out of a 20 ns period), which one gate meets with room. Yosys is
kept off the kit's lpflow cells, which belong to designs with more than one power domain.

In the bias core, a PMOS pulls vbp to vdd and an NMOS pulls vbn to vss. kick is left to its
pull-up, which takes it to vdd, so that pd falling is a start from the dead state and xst3 fires
at once. xst3s, an NMOS gated by not-pd in series with xst3, opens the start-up path that would
otherwise run from the pulled-up vbp into the pulled-down vbn. With it left out (the planted fault
``no_xst3_switch``) the bias core alone draws 87 uA at tt and 102 uA at ff_hot in power-down
(scratch deck of the cell, schematic and extraction alike), against 0.4 nA and 67 nA with it.

In the buffer, vbp at vdd turns off the tail, M7 and M8. v1 and vz are pulled to vss, and out is
clamped to vss by one 2.5/0.15 nfet_01v8 finger. cz is held by three such fingers, whose sources
go to vdd, so cz sits a threshold below vdd (0.31 to 0.41 V above vss at its lowest during entry,
``standby`` bench in the CI run of 91af66f) rather than being carried below vss when out falls.

Every node has a path in power-down: lad, the legs and term at vss through the switches; vbp, s1
to s3 and kick at vdd; vbn, rtop, pdb and st near vss (st through xst3, whose gate is
at vdd); v1, vz, va and d2 at vss; cz near vdd less a threshold; fb at out through the bypass in
gain 1 and at vss through the ground switch in gain 2; out at vss through the clamp. The pair's
tail is the one node held only by leakage, between the tail's off PMOS and the pair, whose gates
are at 0 V, so it cannot rise above a PMOS threshold.

Why cz is held high
   With cz held at vss as first planned, the wake-up overshot by up to 18.6 % of its step on the
   extracted core (fs_hot_low, after a 20 ns pd pulse; 12.2 % there after the supply ramp, 11.7 %
   at tt; ``signoff sim`` of the wake-up bench at the five corners on the cells of commit
   42e1890). Cause: v1 sits at 0 V in power-down and must come back to its operating level of about
   0.375 V across M6's gate, about 10 pF, while M7 already drives out. With cz at vss, Cc brings no
   charge to v1 at wake-up and the first stage charges it alone, so out runs on past its target.
   A full-scale code step, which starts with v1 near its operating point, overshoots by 0.7 % at
   tt. Attempts, each a scratch copy of the schematic at tt with the wake-up after a 20 ns pulse
   and after 3 us of power-down (overshoot of each, in percent of the step):

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Change
        - 20 ns pulse
        - 3 us
      * - cz and v1 at vss, as planned
        - 14.7
        - 9.2
      * - vz left to M8 in power-down
        - 15.2
        - 9.3
      * - cz left floating
        - 25.1
        - 19.9
      * - ladder legs left at their code
        - 14.8
        - 10.0
      * - 2 pF on vbp, for a slower bias start
        - 15.2
        - 12.9
      * - 300 kohm in series with M7's gates
        - 31.7
        - 31.3
      * - v1 pulled down by a weak 0.42/8 device
        - 2.4
        - 9.5
      * - v1 left floating (not allowed, shown for the cause)
        - 1.7
        - 0.9
      * - cz held a threshold below vdd
        - 0.7
        - 0.7

   At wake-up Mz turns on and Cc, charged to about vdd less a threshold, shares its charge with
   M6's gate, which lifts v1 most of the way to its operating level. On the extracted core the
   wake-up overshoot is then at most 3.5 % over the five corners, and the wake-up takes 0.35 to
   0.87 us (CI run of 91af66f). In power-down the held cz leaks through
   Mz, whose gate is low, into v1, which adds about 25 nA at tt to the standby current.

Standby current
   The standby row sees the whole macro: the register's flops and gates, the switch drivers, the
   buffer's off current with vbp at vdd and the bias core's. At fs_hot_low, where fast PMOS leak
   most and the pull-downs are slow, it is 0.55 uA, and at tt 0.03 uA (CI run of 91af66f). The reference current in
   power-down is the nine vref switches' leakage, 0.02 nA at ss_cold to 45 nA at ff_hot. A 10 MHz
   clock with load low adds 0.06 to 0.11 uA per MHz over the five corners, on the kit cells'
   netlists, which carry no junction areas or wiring; the kit's Liberty gives about 0.2 uA per MHz.

Power-up with pd high
   With pd high through a supply ramp from 0 V, out follows the supply while vdd is below about
   0.55 V, up to 0.47 V at fs_hot_low (91 mV at ss_cold, CI run of 91af66f), because there neither the clamp's gate
   nor the bias core's pull-ups have drive. Above it out is held at 0 V, and the wake-up after
   the ramp is met at every corner. No row bounds this, and the datasheet states it.

Range change and gain-1 steps
   A range change at code 239 settles within 0.32 us and overshoots by at most 5.9 % of its
   step, at fs_hot_low (CI run of 91af66f). Large steps overshoot most at fs_hot_low,
   where the output's PMOS source is fast and M6 slow: at the end of a slew, v1 must move back
   to its operating level across M6's gate while M7 drives out, as at wake-up. A gain-1 step
   from code 6 to 239 on the extracted core at fs_hot_low (scratch copy of the range bench, as
   drawn before cz was moved) overshot by 5.75 % (31 mV) and settled in 0.191 us. With the tail
   at 1.5 times its current the slew is faster and the overshoot 19.1 %. With Cc at 1.5 times
   its value it is 0.49 %, and the step settles in 0.219 us. Halving the overshoot therefore
   takes a Cc between 2.5 and 3.75 pF, up to one more 25 um plate of MIM (625 um2), and slows
   every step by up to 15 % (0.191 to 0.219 us here), with the crossover lower by as much. The
   design keeps Cc at 2.5 pF, and the overshoot rows hold at 10 %.

Dead start from the ramp's own dead state
   abstol is 1 fA in the start-up decks, because the pull-up's inner nodes carry currents below
   the default 1 pA. ``dead_start`` releases the core at full supply from the idealised dead state
   (vbp at vdd, vbn at 0 V, kick left to its pull-up), and ``dead_start_ramp`` from the nodes that
   a 10 us supply ramp leaves in the core where its current last reads under 1 % of its live
   value. At tt and ss_cold that point comes near 1.35 V of supply, with vbn at 0.17 to 0.30 V and
   kick at 0.81 to 0.95 V. At the three hot corners leakage passes 1 % already near 0.4 to 0.6 V
   of supply, where kick is still near 0 V and vbn at 0.27 to 0.32 V. The release from that state
   takes 0.61 to 0.92 us against 0.29 to 0.44 us from the idealised one (CI run of 91af66f; the
   node voltages from its run logs). In the crossings' configuration, fs at -40 C and 1.98 V with
   resistors high gives 0.54 us. The two releases were first one deck, whose initial conditions
   name kick and the pull-up's inner nodes. With the start-up branch removed (the planted fault
   ``no_startup_branch_dead_start``) those nodes do not exist, the deck stopped on an ``.ic``
   error, and the fault was not counted as caught (CI run of 9cdb413). The ramp's release is
   therefore a bench and row of its own, and ``dead_start`` keeps the initial conditions on vbp
   and vbn alone.

Failures and fixes
------------------

Each entry gives the failure as it was seen, its cause and the fix now in the design.

Register loads lost at ff_hot
   The top bench at ff_hot (``signoff sim``, trapezoidal integration) read 596 mV for code 16
   in gain 2; its code-order check stopped the run. Cause: under trapezoidal integration with a 1 to 10 ns maximum step the kit's
   flip-flops missed a load edge at ff, 85 C, 1.98 V. Fix: every bench runs with
   ``method=gear`` (``[spice]`` in the configuration); ``trtol=1`` also worked and gave the same
   INL. The top bench then gives an INL of at most 0.185 LSB at ff_hot.

Code 16 in gain 1 high at ff_hot_low
   With the second stage M6 at 120/1 and its source M7 at 96/1, code 16 in gain 1 came out
   11 mV high at ff_hot_low (scratch run of the buffer alone). Cause: M6 ran in its linear
   region at the 37.5 mV output and pushed the pair out of saturation. Fix in the first cut: M6
   360/1, M7 80/1 and the replica's M11 33/1, a lower current density, after which the error was
   +0.08 mV. M6 went to 720/1 and M11 to 66/1 for the fs corner, and then to 1440/0.75 and
   132/0.75 for the bottom's margin across mismatch.

Phase margin low with the textbook nulling resistor
   Rz = (1 + CL/Cc) / gm6, about 2.1 kohm (Mz 6/1), gave 58 degrees in gain 1 at tt (scratch
   loop deck). Fix: Mz 2.5/1, about 5.3 kohm or 7/gm6. A sweep of Mz's width at tt gave 53
   degrees at 12 um, 72 at 2.5 um, 74 at 2 um and 51 at 1.5 um; 2.5 um leaves room on both
   sides.

Gain 2 margin without the divider capacitor
   Without Ctop across the top divider resistor, gain 2 at code 239 had 50.7 degrees at tt and
   55.3 at ss_cold (scratch loop deck), against 72.1 and 74.5 with it. Cause: the pair's gate
   capacitance on the 36 kohm divider tap is a pole inside the loop. Fix: Ctop, a 0.3 pF MIM
   capacitor, which makes the divider flat.

Start-up pull-up lifted vbn with the supply ramp
   In scratch runs of the bias core on the supply ramp, the first start-up pull-up had its gate
   on vbn. Its gate capacitance lifted vbn with the ramp, the detector then held the kick node
   low, and the branch never fired. Fix: the pull-up's gate at vss.

Start-up detector too strong
   A detector of 4/2 drew enough subthreshold current at a dead vbn to hold the kick node low,
   so the branch did not fire (scratch runs of the bias core). Fix: 0.42/4, which later proved
   too weak cold at the high supply (below).

Long pfet outside the kit's models
   A pfet of 0.42/20 in the start-up pull-up has no valid model bin at ss, seen in a scratch run
   of the bias core at ss_cold. Fix: four 0.42/16 in series.

Negative start-up time at ff_hot_low
   The start-up bench (``signoff sim`` at ff_hot_low) printed a negative time, where the bias and the output were
   within their bands before the supply ramp reached 1.62 V. Fix: such a start counts as one at
   the crossing, and the time is clamped at zero.

Dead core voided the start-up deck
   With the start-up branch removed, the first start-up deck printed nothing when its operating
   point failed or the core stayed dead. Fix: the targets are computed as vectors, the
   operating point is checked, and the bench prints 20 us, the run's length, when a target is
   never met. The planted fault ``tests/faults/no_startup_branch.patch`` removes the branch from
   the schematic and from the layout script, and its entry rebuilds the layout, so the fault run
   simulates the extracted core without its branch. In the fault run of ``.ci/run`` on commit
   f149f6c the core never starts at ss_cold (20 us, the row fails), starts a little later at tt
   (1.11 us against 1.03 us), and starts as before at ff_hot (1.85 us), ff_hot_low and
   fs_hot_low (0.01 us).

Pair out of saturation at fs, 85 C
   At fs, 85 C, 1.62 V with resistors and capacitors low the first cut gave INL 2.51 LSB in gain 2
   and 2.00 LSB in gain 1. Cause: slow NMOS raise the mirror's and the second stage's gate
   voltages while fast PMOS lower the pair's Vsg, so the pair left saturation below about code 60
   and its offset changed with the code. Fix: mirror 80/1 and M6 720/1, later 192/1.25 and
   1440/0.75, as in the first section.

Mirror alone made gain 1 worse
   With only the mirror at 80/1, gain 1 at fs_hot_low went from 2.00 to 2.78 LSB. Cause: d2 fell
   below v1, so the output-side pair device was the one out of saturation. Fix: M6 at 720/1 as
   well, which lowered v1 to d2.

INL over 1 LSB across mismatch at fs_hot_low
   With the mirror at 80/1 and M6 at 720/1, the linearity deck at fs_hot_low in gain 1 on the
   extracted core gave INL from 0.60 to 1.25 LSB over mismatch seeds 1 to 20, five samples over
   1 LSB, while the nominal run gave 0.80 LSB. Cause: the pair had 17 mV less than its vdsat at
   code 16, so its balance moved with each draw. Fix: the NMOS gates lowered by 40 mV (first
   section) and the ``inl_mismatch`` row.

Offset with a short mirror
   With the mirror at 144/0.75, M6 at 1296/0.75 and the schematic as one instance a finger,
   the offset sigma was 1.71 to 1.79 mV over the five CI corners, above the 1.6 mV design
   target. Cause: the mirror's threshold mismatch over its 108 um2 dominates the offset. Fix:
   mirror fingers 6/1.25, 240 um2 a side.

Phase margin lost to the mirror and second-stage gates
   Mirror 180/0.75 and M6 1620/0.75 gave 55.4 degrees, and the mirror at 288/1.5 gave 55.3
   degrees (schematic loop bench at fs_hot_low), against 68.2 before. Cause: the mirror pole and
   the larger v1 node. Fix: the mirror at 192/1.25, M6 at 1440/0.75 and Cc 2.5 pF, 61.6 degrees
   on the schematic and 63.7 extracted.

Start-up branch left on cold at the high supply
   At -40 C, 1.98 V the kick node sat at 0.74 to 1.44 V with the core running, and xst3 fed up to
   166 nA into vbn (scratch operating points, and the extracted core at ss, -40 C, 1.98 V drew
   19.8 % more). Cause: xst2 at 0.42/4 sank only 0.75 to 0.94 times the pull-up's current there.
   Fix: xst2 1.5/1.5, and the ``startup_kick`` row.

Neighbours listed in an analog configuration
   The first analog configurations listed the bias core, gain network or buffer as cells without
   a layout, and their rows were then judged on the schematic. Fix: each configuration lists its
   drawn cell alone and its bench includes the neighbours' schematics itself.

Metal1 spacing at the pair's dummy
   The right-hand dummy's gate tie reached the inner source strip and came 0.05 um from the next
   finger's gate pad (both DRC decks). Fix: a gate is tied only to a strip whose far finger shares
   that gate.

Latch-up spacing in the second stage
   Magic's LU.2 rule flagged NMOS diffusion in the middle of the second stage more than 15 um from
   a substrate tap. Fix: tap bands across the second stage, which put the middle of every NMOS
   row within 13 um of a tap.

Narrow PMOS fingers drew more current
   With the buffer's current sources in 4/1 fingers, the supply current at tt was 107.3 uA
   against 94.0 uA for its schematic, and with the bias core's diode in 2/1 fingers it was 71.0 uA
   and settling at ss_cold rose to 0.545 us. Cause: a narrow pfet_01v8_lvt finger carries more
   current per um than a wide one, so mirrors between fingers of different widths lose their
   ratio. Fix: every PMOS that mirrors vbp, the bias diode included, uses 8/1 fingers. The supply
   current is then 95.7 uA.

Snake resistor four times too long
   The bias resistor drawn as a four-segment snake with l = 71.25 extracted at 283.41 um. Cause:
   the generator takes a snake's l for each segment. Fix: 18.21 um a segment, which extracts as
   71.25 um.

Label moved off its metal
   The out label placed over the via3 at the end of the buffer's out trunk landed on via3, not
   metal3. Fix: the label sits 1 um up the trunk.

Model with an exact gain network
   The first model took the gain network as an exact gain, one ladder pole and the tail and
   output source currents from the slew rates. Its settling error was 3.6 % at tt but 65 % at
   ss_cold and 14 to 19 % at the fast corners. A scratch probe of the step showed the divider's
   tap lagging the output by up to 11 mV at the end of a falling edge at ff_hot, which the
   transistors follow and the model did not. Fix: the gain network in the model from its own
   block run, which took that edge from 43 % to 4 %, and the fault moved to the ladder's wire
   load.

Ladder node kicked by the pair's gate charge
   The ladder node overshoots by 5 to 24 mV at the end of slewing, as the pair's cut-off input
   takes its gate charge back through the ladder's 72 kohm. A fixed gate capacitance overstated
   the kick, and one scaled with each device's share of the tail current understated it, and
   the split of the input capacitance between gate-source and gate-bulk cannot be told from
   one small-signal run. Fix: the split and the part that a cut-off device keeps are set on a
   grid against the kicks of a block run with the input stepped through the ladder's
   resistance, and the gate charge is drawn from the common-source node, so that it also takes
   current from the tail.

Second stage out of balance during slewing
   With the output resistance as a fixed resistor to a mid-scale level, the model drew up to
   10 uA more from the output source during a rising edge than the transistors, cut its second
   stage off, and overshot by 65 mV at ss_cold. Fix: the output resistance split between the
   two devices' channel-length modulation (the source's part measured on its own), the second
   stage's slope gm6 taken at its own mid-scale current, its gate-drain capacitance fitted at
   v1, where it can be told from c1, the mirror's output conductance and the tail's sag toward
   the top of the range from runs of those devices alone. ss_cold went from 33 % to 14 %.

Pair out of saturation at the bottom in the model
   At fs_hot_low the falling edge settled 17 % early in the model, because the pair's output-side
   device leaves saturation at the bottom of the range (the case of CR1 in the design review)
   and the model's pair did not. Fix: each pair device's current falls with a tanh of its
   source-drain room over a moderate-inversion saturation voltage, with the common source's
   offset over the gates taken at codes 128 and 16 (it grows toward the bottom because the
   n-well sits at vdd).

Model stuck at 0 V after a step
   With the code-16 parameters extrapolated below the code-16 output level, r1 became negative
   near 0 V and the model found a second operating point with its output at 0 V (fs_hot_low).
   Fix: the blend between the mid-scale and code-16 parameters stops at 1.31 times its step, and
   conductances are blended rather than resistances.

Model transient stopped at its first step
   At ss_cold the model's step run stopped at about 20 ps with a time step too small on an
   implicit equation. Cause: OpenVAF makes an implicit equation for ``ddt`` inside a product or
   a sum, and its value starts at zero rather than at the charge of the operating point. Fix:
   each reactive term is ``ddt`` of its own charge, alone in its contribution.

Slew-based currents
   The first model took the tail current from the falling slew rate and the output source from
   the rising one. At ss_cold the rise is slower than either would allow, the model's output
   source came out at 25 uA, and its second stage cut off and overshot (65 % settling error).
   Fix: the output source measured with the second stage cut off, and the tail current from a
   run of the netlist's tail devices alone (first from the bias current and the mirror widths,
   which missed the tail's sag toward the top of the range).

Logic bench held to the converter's static error
   The logic bench's first output check allowed 0.5 LSB against code x vref / 256 x gain. With the
   model's defaults taken from the tt run on the extracted core, it failed at codes 231 and 239
   in gain 2 (1.3 LSB, a divider ratio of 2.0126 from a fit that let the poly's own capacitance
   bias the conductances) and at codes 16 to 18 in gain 1 (0.55 LSB). Fix: the divider's
   conductances from the lowest frequency (ratio 1.9990), the offset left out of the defaults,
   and a tolerance of 1 LSB, the specification's INL limit, since the register itself is checked
   bit for bit. That tolerance let a swapped b0 and b1 through wherever the model's own error was
   small, so the output is now judged against the model's static output within 0.25 LSB.

Gate charge set on the step it was judged on
   The kick grid above set the pair's charge split on the gain-2 step that ``model_settling``
   compares. With CI's cards of commit 81f78ac the same step in gain 1 missed 15 % at tt (17.0 %)
   and fs_hot_low (20.6 %). The grid's charge form took a share of cgs times the gate-source
   voltage, so a device that cut off released about 0.7 V of charge instead of its channel's.
   Fix: the gate charge from a charge run of the pair (cgb, cgs and the channel's charge, which
   follows the inversion charge at the source), fitted within 0.4 % of its span at every corner.

Mirror conductance counted twice
   The fitted r1 was the whole conductance at v1, and the model added the mirror's own slope on
   top, 1.71 to 1.76 times the fitted value. Fix: the open-loop fit takes the pair device's drain
   conductance from the diode node's response to v1 (1.1 uS at tt, code 128, half of which
   reaches the diode's side through the common source) and leaves the rest at v1 (3.23 uS), which
   matches the mirror copy's own slope (3.22 uS). The model carries each with its own device. In a
   scratch open-loop copy of the model (fb and the inverting input apart) on the working tree
   before commit ca1eb93, the
   model's open-loop gain at tt followed the transistors' within 0.4 dB to 8 MHz, where the old
   fit lost 17 degrees of phase at 16 MHz. The first cuts set the pair's channel-length
   modulation from the half that reaches the diode's side, so they carried half of it, which a
   test of the model's first-stage gain found (the cuts below).

Network capacitance taken for Ctop
   The network fit put every capacitive current drawn at out into Ctop, including the out end of
   Rtop's body. Its gain-2 residual reached 13 to 16 %, Ctop came out 354 fF against 300 fF at
   tt, and the gain-1 fit pushed the bypass to 300 ohm. Fix: cnet, a shunt on out, fitted beside
   Ctop (26 fF at tt, about half of a ladder unit's capacitance). The residual fell below 1e-5,
   and the bypass came out at 388 ohm with a residual of 0.3 %.

Model transfer from operating points
   A sweep of operating points over codes 16 to 239 found false solutions at some codes at
   ss_cold and fs_hot_low (a DNL of 18,493 LSB). The logic bench's table of operating points
   and the DC sweep of ``make model-sweep`` met singular matrices at v1 in the same way, once the
   model carried its pair's whole drain conductance. Fix: each of the three steps the code in a
   transient, 5 or 10 us a code, each code starting from the last one's solution.

Negative gate-source charge at fs_hot_low
   The first charge fit gave cgs = -4.1 fF at fs_hot_low, where the channel's charge holds the
   whole gate-source part. Fix: a capacitance that comes out negative is held at zero and the rest
   fitted again.

Icarus ahead of the analog time
   With ngspice's default maximum step the register in ``d_cosim`` ran ahead of the analog time,
   with warnings of time reversal. Fix: the logic deck's maximum step is the ``d_cosim`` delay,
   1 ns. An Icarus run that cannot open its compiled register leaves ngspice exiting with 0 and
   the outputs at 0, so the bench fails unless the register's start message is seen.

Ladder fit void on the drawn ladder
   With the drawn ladder and switches, the model bench at tt stopped with "no ladder capacitance
   fits the bit responses within 5 % (0.244)". Cause: wiring between the ladder's nets (lad to mt
   3.4 fF, lad to n5 2.7 fF, lad to m0 0.5 fF) carries the low bits' nodes straight to lad, so bit
   0's response at 28 MHz was 1.85 times its dc weight, and the fit counted that error as fully as
   bit 7's. Fix: each bit's error counts by the bit's weight. At tt the fit then gives cunit 46.3
   fF and clad 22 fF, against 46.7 and 0.6 fF on the schematic, where clad takes lad's wiring, and
   misses by 1.1 % at ss_cold.

Model agreement at the carry with wide switches
   Switches of six and three 6.5 um fingers, drawn so that every corner held 0.07 % of a 2R leg,
   took the model's agreement on the step from 120 to 136 and back in gain 2 to 15.3 % at ss_cold
   (model bench on commit f0ab49f), over its 15 % limit, where the run of commit 5f216ca with the
   ladder, switches and gain network from their schematics gave 12.6 %. The transistors' fall took
   0.211 us and the model's 0.179 us. In scratch runs at ss_cold the old switch schematic (24 and
   9 um) with the other blocks drawn gave 13.7 %, the wide switches from their schematic 15.0 %,
   and the gain network from its schematic 14.4 %. With ideal switches in place of the drawn ones
   (scratch deck), the output's undershoot after the fall was 3.85 mV against 4.41 mV with them
   and 3.34 mV on the model, so the switches' gate charge adds to an undershoot that the model
   already holds short. Fix: four and two fingers, which meet the specification's condition at
   ss_cold with 0.044 % and give 14.3 % (transistors 0.209 us, model 0.179 us). The figure sits on
   an undershoot that peaks near the 2.3 mV band, so the model's settling time on this step
   moves by up to half when one model parameter moves by 20 % (scratch runs of the model's step
   deck at ss_cold: Cc, Rz, Ctop, cunit and the tail current). The model's undershoot at this step is an open point of the model.

Resistor units at the generator's pitch
   Units placed at the res_high_po generator's own pitch (1.89 um) left 0.08 um between their rpm
   layers, whose spacing rule is 0.84 um. Fix: the ladder's units at a 2.7 um pitch.

Divider snake short
   A snake of eight 38.875 um fingers extracted as 306.63 um, because the generator's bends count
   short. Fix: 39.54 um fingers, which extract as 311.01 um, the ladder's unit.

Minimum metal areas
   The unused gate pads of single-finger devices (gain network and switch) and the metal-3 landing
   of fb's via stack were below the minimum areas of metal 1 and metal 3 in both DRC decks. Fix:
   the pads widened to 0.4 um or joined in metal 1, and a 0.7 um metal-3 pad under fb's stack.

Switch spacing rules
   The first switch drawing broke nwell.1 (an n-well strip 0.77 um tall under the vdd tap), m1.2
   (the dn gate wire 0.135 um from a via pad) and m3.1 (0.2 um stubs at metal-3 corners). Fix: the
   strip 0.9 um tall, the gate wire 0.2 um wide, and metal-3 wires run half a width past each
   corner. With nf above 1 the kit's generator puts the gate pads alternately at the bottom and
   the top, so each switch's gate is a metal-1 loop round both rows of pads.

Stacked switches
   Three copies of the switch, the middle one mirrored, left the li of the bottom tap bands 0.08 um
   apart where two vss rails met (scratch check of the column with Magic and KLayout). Fix: the
   tap's li runs to the cell's edge, so neighbours merge.

Control loop of operating points
   Each ``op`` in the ladder bench's loop made a new plot, so the loop's own vectors were no longer
   found. Fix: the loop keeps its plot's name and returns to it after each ``op``.

Ladder order that changed with the machine
   Run on another machine than the one that drew the ladder, the generator put xrt0 and xrt1, and
   xr1a and xr1b, each in the other's slot, so pytest found ``layout/r2r_order.tcl`` stale. The two
   units of a pair have equal sensitivities, so both orders score the same in exact arithmetic; in
   floating point they could differ by a rounding step that depends on the machine's numerical
   library, and the search takes the lower. Fix: the search runs on whole numbers, the
   sensitivities in units of 1e-6 and the positions in half pitches, so noise below that rounding
   no longer moves the order (pytest adds such noise). The order it writes differs from the one
   drawn before only in xrt0 and xrt1 trading slots, with the same residuals. The redrawn ladder
   passes its own configuration (``signoff run signoff/r2r_ladder.toml``: LVS, DRC, ladder_dnl
   0.088 to 0.109 LSB over the five corners, its fault caught). The swap moves only the ladder's
   coupling capacitances (its wiring 165 to 170 fF). On one machine, the spec check of commit
   6e53c35 (``signoff run signoff/dac8.toml --only spec``) against the CI run of 1d627e6 leaves
   DNL, INL, offset and supply current as they were; the model's fitted unit capacitance rises by
   up to 1 %, model_settling_carry falls by up to 3 % of its value (14.02 to 13.61 % at ss_cold),
   model_settling_gain1 and power_down_entry move by up to 2.4 %, and every other row by less
   than half a percent.
