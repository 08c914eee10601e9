JONTO channel datasheet
=======================

JONTO is one readout channel for a drift tube of a muon chamber, on IHP SG13G2 at 1.2 V. A wire
of 60 pF delivers 5 to 100 fC of negative charge to ``in``. A charge-sensitive preamplifier with
RF-CF feedback turns it into a step that decays through RF. A dummy preamplifier on an on-chip
capacitor, with the same feedback factor, gives the reference half, so the chain is
pseudo-differential. Two fully differential shaper stages cancel the RF-CF tail and form a
bipolar pulse of about 3.5 mV/fC, and a two-stage discriminator compares it with the output of a
6-bit string DAC. The result is a CMOS time-over-threshold pulse on ``tot``. At power-up the
calibration logic searches the DAC code that nulls the offset of the whole chain, adds the
threshold pins and raises ``done``.

.. code-block:: text

    wire 60 pF     preamp_pair (drawn)        jonto_shaper (SPICE)                    discriminator
    in ─────────► signal CSP ─ out_sig ─ pole-zero ─ hold ─ stage 1 ══ stage 2 ══► signal pair ─┐
                  dummy CSP ── out_dum ─ pole-zero ─ hold ─ (FD, CMFB) (FD, CMFB)              ├─► tot, cmp
                   (Cd = 16 x 1.3 pF)                                   trim_dac ══► DAC pair ──┘    ▲ hyst[1:0]
                                                                          ▲ code[5:0], search
    iref ─► bias ─► every block
    clk, rst_n, thr[3:0], hyst_pin[1:0] ─► jonto_cal ─► code[5:0], search, hold, hyst[1:0], done
                                             ▲ cmp

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Description
   * - ``in``
     - input
     - wire, 60 pF to ground off chip, negative charge
   * - ``iref``
     - input
     - 20 uA reference current, sunk into the chip
   * - ``clk``
     - input
     - 20 MHz clock
   * - ``rst_n``
     - input
     - asynchronous reset, active low. Hold it low for at least 3 RF (60 pF + CF), 4.6 us, after
       the supply has settled, because the wire node reaches its operating point only through RF.
   * - ``thr[3:0]``
     - input
     - threshold above the trimmed offset, in DAC codes of 2 VDD/860 (2.79 mV at 1.2 V). The
       input noise, and not only the trimmed offset, sets the lowest usable threshold: the noise
       row's 1.04 fC rms at 3.88 mV/fC (extracted pair, typical, CI run of commit 3f66277 in the
       README's results table) is about 4.0 mV rms at the discriminator input, so ``thr`` = 3
       (8.4 mV) lies about two noise sigmas above the baseline and the channel fires on its own
       noise there. The transient benches are noiseless and do not show these pulses.
   * - ``hyst_pin[1:0]``
     - input
     - hysteresis setting, applied once ``done`` is high
   * - ``tot``
     - output
     - time-over-threshold pulse, CMOS, valid only while ``done`` is high
   * - ``done``
     - output
     - high once the trim code is loaded
   * - ``vdd``, ``vss``
     - supply
     - 1.14 to 1.26 V
   * - ``vss_pre``
     - supply
     - ground of the preamplifier pair alone. Return it to the detector's ground, where the wire
       returns, on its own pin.
   * - ``vddd``, ``vssd``
     - supply
     - supply of the discriminator's output inverters, which drive ``tot`` and ``cmp``, at the
       level of ``vdd``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -20 to 85 C
   * - Input charge
     - 5 to 100 fC, negative, from 60 pF
   * - Reference current
     - 20 uA
   * - Clock
     - 20 MHz
   * - Load on ``tot``
     - 1 pF

The channel is signed off at four corners: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.14 V,
85 C), fast_cold (ff, 1.26 V, -20 C) and slow_cold (ss, 1.14 V, -20 C), with the resistor and
capacitor corners following the transistors. The other crossings of these ranges are run outside
CI and reported on the Crossing runs page.

Calibration
-----------

While ``rst_n`` is low, the logic opens the hold switches between the stage-1 networks and their
summing nodes (``hold``), sets the DAC to code 32 with ``search`` high, so that the DAC reads zero,
and keeps the hysteresis at zero. After the release it runs the sequence below. ``search`` moves
the second tap of the DAC one segment up, so the search rounds to the nearest code instead of
truncating, and the residual offset is at most one DAC step.

.. list-table::
   :header-rows: 1
   :widths: 12 14 50

   * - State
     - Cycles of 50 ns
     - Outputs
   * - reset
     - while ``rst_n`` is low
     - ``hold`` = 1, ``search`` = 1, ``hyst`` = 0, code 32, ``done`` = 0
   * - settle
     - 16
     - the chain settles with the summing nodes open
   * - search
     - 6 bits x 5
     - each bit is set on the first edge and kept or cleared on the fifth from the synchronised
       comparator output, most significant bit first
   * - release
     - 12
     - ``hold`` = 0, ``search`` = 0, code = trim + ``thr`` (saturated at 63), the shaper recovers
       from the reconnection step
   * - run
     - until reset
     - ``done`` = 1, ``hyst`` = ``hyst_pin``, the code follows ``thr``

``done`` rises 58 cycles (2.9 us) after the release. Note that ``tot`` toggles during power-up and
during the search, because the discriminator is then comparing the chain's offset with the trial
codes, so count ``tot`` pulses only while ``done`` is high. A charge that arrives before ``done``
is not counted.

Results
-------

Every figure in this section comes from one ``signoff run signoff/jonto.toml -j 6`` of commit
637a17d on 2026-12-23, unless it names another run. That commit predates the tenth more stage-2
gain, the merged pair netlist and the filters on the cascode and level-shift gate bias of both
preamplifiers (commit 9f9ef5a), so the sensitivity, supply rejection, noise, overload and
pre-trim offsets differ today. The README's results table gives every row from the CI run of
commit 3f66277, which is the one to use. The preamplifier pair is simulated from its
extracted layout (capacitance only) and every other block from its schematic. Rows marked model
come from the channel model fitted at that corner in the same run, and the logic rows from Icarus
and OpenROAD. That run ended ``SIGNOFF OPEN`` with ``overload_single_pulse`` missed, a row that
the bias filters have since met at every corner. The plots on this page are drawn by ``tools/datasheet_plots.py``
(``make datasheet-plots``) from that run and from the model records of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10

   * - Row (bench)
     - Limit
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
   * - Sensitivity at the shaper output, mV/fC (``pulse``)
     - 3 to 5
     - 3.55
     - 3.15
     - 3.88
     - 3.17
   * - Peaking time, ns (``pulse``)
     - at most 25
     - 18.8
     - 22.2
     - 16.0
     - 20.7
   * - Linearity, 5 to 100 fC at six charges, % (``linearity``)
     - at most 3
     - 0.15
     - 0.58
     - 0.08
     - 0.90
   * - Preamplifier phase margin, deg (``preamp_loop``)
     - at least 55
     - 92.2
     - 94.1
     - 91.9
     - 99.1
   * - Dummy preamplifier phase margin, deg (``preamp_loop``)
     - at least 55
     - 93.4
     - 96.6
     - 92.2
     - 102.5
   * - Shaper differential and CMFB phase margins, deg (``shaper_loop``)
     - at least 55
     - 76.1, 64.8
     - 78.0, 65.6
     - 73.8, 62.0
     - 79.1, 66.4
   * - DAC span, mV (``dac``)
     - at least 80
     - 87.9
     - 83.5
     - 92.3
     - 83.5
   * - Threshold error after calibration, worst and second-worst seed, mV (``calibration``)
     - at most 3
     - 0.98, 0.42
     - 0.58, 1.06
     - 1.19, 0.31
     - 0.90, 0.82
   * - Pre-trim offset of those seeds, mV (``calibration``, reported)
     - none
     - 7.70, 6.09
     - 6.76, 5.86
     - 8.34, 6.53
     - 7.09, 6.21
   * - Reset release to ``done``, us (``channel``)
     - at most 4
     - 2.89
     - 2.89
     - 2.89
     - 2.89
   * - 5 fC and 100 fC after ``done``, pulses (``channel``)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Idle supply current, mA (``channel``)
     - at most 5
     - 4.14
     - not bound
     - not bound
     - not bound
   * - Supply rejection, vdd to discriminator input, 1 to 100 MHz, dB (``supply``)
     - at most -6
     - -26.9
     - -11.5
     - -9.3
     - -11.5
   * - Margin to ``thr`` = 3 under 10 mV of ripple, mV (``supply``)
     - at least 0
     - 7.9
     - 5.3
     - 5.4
     - 5.3
   * - Dummy output against signal output at 100 fC, % (``coupling``)
     - at most 1
     - 0.33
     - 0.34
     - 0.33
     - 0.31
   * - 0.5, 1 and 2 pC, one pulse each (``overload``)
     - 3
     - 0, missed
     - 0, missed
     - 0, missed
     - 0, missed
   * - 5 fC 1 us after each large charge, pulses (``overload``)
     - 3
     - 3
     - 3
     - 3
     - 3
   * - Model sensitivity error against the transistors, % (``model``)
     - at most 5
     - 1.47
     - 1.22
     - 1.52
     - 0.29
   * - Model sensitivity, mV/fC (``model``, model)
     - 3 to 5
     - 3.50
     - 3.11
     - 3.83
     - 3.16
   * - Input noise, estimated from .noise, fC rms (``noise``, stretch)
     - at most 0.6
     - 1.09, missed
     - 1.19, missed
     - 1.01, missed
     - 0.96, missed
   * - Time walk, six charges from 5 to 100 fC, ns (``linearity``, stretch)
     - at most 8
     - 8.81, missed
     - 10.52, missed
     - 7.48
     - 10.58, missed

The pre-trim offset of all 30 seeds at typical (``offset``) reaches 7.70 mV. The ``offset`` deck
finds the flip in steps of 4 nA into the stage-2 summing nodes, so its offsets come in steps of
about 0.41 mV, and the trim deck's own reading of the same seed differs from it by at most
0.15 mV. The overload row is missed because every large charge gives a second pulse 140 to
320 ns after the first, from the signal preamplifier's recovery after saturation. Its four
attempts are on the Design failures page.

.. list-table::
   :header-rows: 1
   :widths: 40 14 20

   * - Logic row (bench, tool)
     - Limit
     - Result
   * - Failed checks (``logic``, Icarus)
     - 0
     - 0
   * - Cases (``logic``, Icarus)
     - at least 64
     - 93
   * - Unknown outputs after reset (``logic``, Icarus)
     - 0
     - 0
   * - Worst setup slack at slow and fast, 5 % derate, ns (``flow``, OpenROAD)
     - at least 0
     - 8.84
   * - Worst hold slack at slow and fast, 5 % derate, ns (``flow``, OpenROAD)
     - at least 0
     - 0.093
   * - Detailed-route violations (``flow``, OpenROAD)
     - 0
     - 0

The routed logic has 169 cells in 2,362 um2 at 36 % utilisation. The same run caught its three
planted faults: ``stage1_resistor_decimal`` by ``sensitivity`` (5.91 to 7.45 mV/fC),
``stage2_feedback_cap_copied`` by ``model_sensitivity`` (1.17 to 1.46 mV/fC, while the model still
agreed with the transistors within 0.5 %) and ``code_saturation_off_by_one`` by ``logic_failures``
(11 failed checks).

.. figure:: figures/supply_rejection.png

   Gain from vdd to the differential discriminator input (transistors, extracted pair).

.. figure:: figures/dac_transfer.png

   DAC output against code with ``search`` low (transistors, schematic).

.. figure:: figures/offsets.png

   Pre-trim offset of seeds 1 to 30 and threshold error of the two worst seeds after trim, at
   each corner (transistors, extracted pair, ``calibration``).

Channel model
-------------

``model/jonto_model.sv`` is a real-number model of the channel that runs in Icarus. It steps every
section at 50 ps, and each block is written as its transfer function:

.. list-table::
   :header-rows: 1
   :widths: 18 40

   * - Block
     - Form
   * - Preamplifier
     - RF (1 + s Tz) / ((1 + s Trise)(1 + s T/Q + s² T²)). The loop splits the RF-CF pole into the
       pole pair with a zero.
   * - Stage 1
     - G1 (1 + s Tz) / (1 + s T/Q + s² T²), the pole-zero network and the amplifier. While
       ``hold`` is high the network is cut and the output moves to its hold level, and on
       reconnection it steps to its run level.
   * - Stage 2
     - G2 (s T/Q) / (1 + s T/Q + s² T²), bipolar with its zero at DC, followed by the large-signal
       term y = x (1 - k x²)
   * - DAC
     - (2 code - 63) times the step, plus the search shift while ``search`` is high
   * - Discriminator
     - trip points per hysteresis code, an overdrive area that must integrate beyond the trip
       point, and a fixed delay, so the delay is fixed + area / overdrive for a step

The ``model`` bench fits these parameters at each corner. On the channel netlist it runs an AC
sweep of a test current into ``in`` and takes each block's transfer function between its own input
and output, loaded by its real next stage, up to 100 MHz. It also takes the stage-1 levels in hold
and in run from two operating points, the DAC step and search shift from the ``dac`` deck, the trip
points from the ``discriminator`` deck, and the delay at 2, 6 and 20 mV of overdrive from a step
deck. A 20 fC and a 100 fC transistor pulse on the same netlist give the reference sensitivity and
the large-signal term k, which is fitted to the ratio of the two peaks so that a small-signal error
does not turn into a large-signal term. The bench fails when a block's fit misses its response by
more than 20 % of its peak. The fitted parameters are written to ``jonto_params.txt`` in the
bench's run folder, and the model reads them with ``+jonto_params=FILE``.

Calibration logic
-----------------

``rtl/jonto_cal.sv`` is a synchronous state machine with a two-flop synchroniser on ``cmp``, both
flops reset. Its testbench, ``tb/jonto_cal_tb.sv``, runs it around the channel model in Icarus and
checks every output on every falling clock edge against the sequence above. The cases are:

.. list-table::
   :header-rows: 1
   :widths: 24 50

   * - Cases
     - What they check
   * - ``code_0`` to ``code_63``
     - the model's offset at the centre of each code's interval, so the search must end on that
       code; the expected code comes from the rounding rule of the shifted search
   * - ``offset_above_range``, ``offset_below_range``
     - offsets of +100 and -100 mV end on codes 63 and 0
   * - ``random_0`` to ``random_15``
     - random offsets, ``thr`` and ``hyst_pin`` from a fixed seed, kept 0.2 mV from any decision
       point
   * - ``saturation_at_63``, ``_64``, ``_78``
     - trim + ``thr`` above 63 gives 63
   * - ``pins_after_done``
     - ``thr`` and ``hyst_pin`` changed while ``done`` is high
   * - ``reset_in_run``, ``reset_in_search``
     - a second reset restarts the sequence and ends on the new offset's code
   * - ``hit_during_search``
     - a 100 fC charge while ``hold`` is high, timed so that an uncut pulse would keep bit 4,
       leaves the trim unchanged; the same charge after ``done`` raises ``tot``
   * - ``cmp_unknown_at_decision``, ``_between_decisions``, ``_whole_search``, ``after_unknown``
     - an unknown driven on ``cmp`` leaves the trim and every output known, and the next
       calibration is clean

The reset test, ``tb/jonto_cal_reset_tb.sv``, applies reset with every input at X, at Z, low,
high and mixed, at power-up and in the middle of the search, and checks every output for X or Z
while reset is asserted, at its end and on each of 64 cycles after the release.

``flow/run.sh`` takes the logic through Yosys and the stock OpenROAD-flow-scripts flow for
ihp-sg13g2 on sg13g2_stdcell with a 50 ns clock. It repairs and reports at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate on cells and nets. ``cmp``
gets an input delay of 80 % of the period, since it enters the synchroniser, and every other pin
10 ns. The stock flow's ``make lvs`` fails as installed, so the routed logic has no LVS.

The fitted parameters of the same run (``build/signoff/jonto/spec/model/CORNER/jonto_params.txt``
after ``signoff run``) are:

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Parameter
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
   * - Preamplifier RF, kohm
     - 24.5
     - 27.2
     - 21.9
     - 26.7
   * - Preamplifier zero, ns
     - 27.4
     - 34.3
     - 22.5
     - 30.6
   * - Preamplifier rise pole, ns
     - 3.24
     - 3.56
     - 2.99
     - 2.61
   * - Preamplifier pole pair T, ns, and Q
     - 28.3, 0.60
     - 35.5, 0.58
     - 23.2, 0.61
     - 34.2, 0.59
   * - Stage 1 gain and zero, ns
     - 2.37, 19.7
     - 2.36, 23.7
     - 2.37, 16.0
     - 2.37, 24.6
   * - Stage 1 pole pair T, ns, and Q
     - 8.95, 0.65
     - 10.90, 0.66
     - 7.25, 0.65
     - 10.60, 0.63
   * - Stage 2 centre gain
     - 2.56
     - 2.55
     - 2.57
     - 2.56
   * - Stage 2 pole pair T, ns, and Q
     - 9.30, 0.60
     - 11.39, 0.60
     - 7.49, 0.60
     - 10.94, 0.58
   * - Stage-1 level step on reconnection, mV
     - 1.64
     - -1.75
     - 7.00
     - -1.12
   * - DAC step, mV
     - 1.395
     - 1.326
     - 1.465
     - 1.326
   * - Hysteresis code 3 trip points, mV
     - +3.00, -3.29
     - +3.13, -3.49
     - +3.06, -3.29
     - +2.36, -2.59
   * - Discriminator delay, fixed, ns, and overdrive area, mV ns
     - 3.31, 15.2
     - 4.11, 16.0
     - 2.71, 14.6
     - 4.08, 16.7
   * - Large-signal term k, 1/mV2
     - 7.4e-8
     - 3.6e-7
     - 3.1e-8
     - 5.4e-7

The preamplifier fits its transimpedance within 0.5 to 0.7 % of its peak. The shaper stages fit
within 8 to 9.5 %, because their amplifiers add poles above the pair that the form leaves out,
but the model's 20 fC peak stays within 1.6 % of the transistors' at every corner and its peaking
time within 0.3 ns.

Model records
-------------

The sweeps that are too long for CI use the model. ``make records`` runs the ``model`` bench at
each corner through ``signoff sim`` and then, with the parameters it fitted, the linearity sweep
from 5 to 100 fC in 1 fC steps and the walk record at a threshold of 2 fC-equivalent (twice the
model's sensitivity at that corner). The run of commit 637a17d on 2026-12-23 gave:

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Record (model)
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
   * - Model sensitivity, mV/fC
     - 3.50
     - 3.11
     - 3.83
     - 3.16
   * - Linearity, 5 to 100 fC in 1 fC steps, % of the 100 fC peak (limit 3)
     - 0.25
     - 1.01
     - 0.13
     - 1.59
   * - Walk threshold, mV
     - 7.00
     - 6.22
     - 7.65
     - 6.32
   * - Time walk, 5 to 100 fC, ns (stretch limit 8)
     - 8.20, missed
     - 9.70, missed
     - 6.95
     - 9.10, missed

The model's linearity comes from its cubic term alone, which is fitted to the peaks at 20 and
100 fC, so it is larger than the transistors' six-charge figure at the slow corners (1.59 against
0.90 % at slow_cold). The walk misses the stretch limit of 8 ns at three corners, as the
transistors' six-charge figure does.

.. figure:: figures/pulse_shapes.png

   Shaper output for 5 to 100 fC (model, fitted at typical).

.. figure:: figures/peak_tot.png

   Peak and time over threshold against charge at a 2 fC-equivalent threshold (model, fitted at
   typical).

.. figure:: figures/walk.png

   Rise of ``tot`` after the charge against charge at a 2 fC-equivalent threshold (model, fitted
   at each corner).

Four-channel macro
------------------

``jonto_quad`` (``spice/jonto_quad.spice``) places four channels, each with its own drawn
preamplifier pair, around one central bias, and gives each channel an SLVS output driver beside
its CMOS ``tot``. The four calibrations run at once from one clock, so ``done`` comes at the same
58 cycles as for one channel.

.. code-block:: text

    in0 ──► jonto_channel 0 ─ tot0 ─┬──────────────────────────► tot0 (CMOS, vddd)
             ▲ vss_pre0             └─► slvs_driver 0 ──────────► out_p0, out_n0
    in1..in3 ──► channels 1 to 3, the same                            ▲ vddo, vsso
    iref ─► quad_bias ─► 20 uA into each channel's iref, a reference to each driver
    clk, rst_n, thr[3:0], hyst_pin[1:0] ─► jonto_quad_cal ─► trim, search, hold, hyst; done
                                                 ▲ cmp0..cmp3

The central bias (``xschem/quad_bias.sch``) mirrors the 20 uA reference through low-voltage
cascode mirrors with L = 2 um, sourcing 20 uA into each channel's ``iref`` pin and sinking 20 uA
from each driver's reference diode. Each line runs on its own and ends on a 2 pF capacitor at
the receiving channel, so a channel that moves its ``iref`` node does not reach the others.

The SLVS driver (``xschem/slvs_driver.sch``) steers a 2 mA PMOS source, mirrored 100:1 from its
reference, through an H-bridge of four NMOS switches into the 100 Ohm termination at the
receiver. The predriver turns each switch on before its partner turns off, so the source never
stops and the ``vddo`` current stays nearly constant. The low switches set the common mode. A
replica of one low switch carries a twentieth of the bridge current, and an amplifier drives the
low switches' gate supply so that the replica's drain sits at vddo/12, 100 mV at 1.2 V. The low
pin therefore stays near 100 mV and the high pin near 300 mV at every corner, although the
switches' on-resistance moves by a factor of 1.6.

Each preamplifier pair returns to its own ground pin (``vss_pre0`` to ``vss_pre3``), because a
millivolt between the on-chip ground and the detector's ground puts 60 fC (0.06 pC) into
each 60 pF wire. The discriminators' output inverters sit on ``vddd`` and ``vssd`` and the
drivers on ``vddo`` and ``vsso``. Each supply pair is decoupled on chip with MIM capacitors
damped by a series rsil (60 pF on ``vdda``, 30 pF on ``vddo``, 15 pF on ``vddd``).

Macro results
~~~~~~~~~~~~~

These figures come from the CI run of commit 3f66277 on a clean clone (``.ci/run``, eight cores).
The ``quad`` deck simulates the whole macro with its logic at each corner: the four channels with
their extracted pairs, the central bias, the four drivers and the decoupling, with every supply
and ground pin through 1 nH and 0.2 Ohm and 100 Ohm with 2 pF on each SLVS pair. From the
operating point with the supplies up, a 0.5 us reset and the four searches, it puts 100 fC on
channel 1 alone, then 100 fC on channel 3 at the instant of 5 fC on channel 0, then 20 fC on
channel 2 alone, then 100 fC on all four channels at one instant, then 5 fC on all four at one
instant, then 2 pC on channel 1. The ``channel`` bench keeps the supply ramp and the full reset
hold. The driver and bias rows come from their own decks on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10

   * - Row (bench)
     - Limit
     - typical
     - slow_hot
     - fast_cold
     - slow_cold
   * - Channels with one SLVS pulse for each own charge and none other (``quad``)
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Reset release to ``done``, us (``quad``)
     - at most 4
     - 2.894
     - 2.894
     - 2.893
     - 2.893
   * - Crosstalk of 100 fC to the other discriminator inputs, % (``quad``)
     - at most 1
     - 0.038
     - 0.039
     - 0.044
     - 0.067
   * - Pulses on channels 0, 2 and 3 after 2 pC on channel 1 (``quad``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``vdda`` and ``vddo`` current at rest, mA (``quad``, reported)
     - none
     - 16.67, 8.77
     - 16.12, 8.68
     - 17.45, 8.86
     - 15.55, 8.69
   * - SLVS differential output, smallest and largest, mV (``slvs``)
     - 140 to 270
     - 199.4, 204.0
     - 198.1, 202.7
     - 200.7, 205.4
     - 198.0, 202.8
   * - SLVS common mode, lowest and highest, mV (``slvs``)
     - 150 to 250
     - 199.4, 216.2
     - 198.7, 213.6
     - 201.1, 218.6
     - 199.7, 217.5
   * - SLVS 20 to 80 % edge, ns (``slvs``)
     - at most 1
     - 0.361
     - 0.391
     - 0.338
     - 0.428
   * - SLVS width against ``tot``, ns (``slvs``)
     - within 0.5
     - -0.018
     - 0.003
     - -0.025
     - -0.023
   * - Replica loop phase margin, deg (``slvs_loop``)
     - at least 55
     - 86.5
     - 88.7
     - 83.9
     - 85.1
   * - Central bias mirror error, % (``quad_bias``)
     - within 2
     - 0.37
     - -0.27
     - 0.78
     - -0.12

The common mode is highest just after an edge, because the replica amplifier's output droops by
8 to 15 mV while the low gates charge and recovers in about 100 ns. The ``vddo`` current of
8.7 mA is the four drivers at 2.2 mA each. With the channels at 4.14 mA and the central bias,
the macro draws 25.4 mA at typical, 30.5 mW, or 7.6 mW a channel.

.. figure:: figures/slvs_outputs.png

   SLVS outputs of channel 0 (5 fC) and channel 3 (100 fC), hit at the same instant, at typical,
   from the ``quad`` deck of the same run. The pulse width carries the charge.


Layout
------

The preamplifier pair is drawn in Magic by ``layout/preamp_pair.tcl``. The input devices,
cascodes and PMOS sources of both amplifiers are split in halves and placed in common centroid,
with dummy fingers at the ends of the input row. The cell is 464.8 x 422.4 um. Its own sign-off,
``signoff run signoff/preamp_pair.toml``, checks DRC, LVS against ``xschem/preamp_pair.sch``, and
the preamplifier loop on the extracted netlist at the four corners.

.. figure:: preamp_pair_layout.png

   Layout of the preamplifier pair.
