Crossing runs
=============

The channel is signed off at the four corners of the channel limits: typical, slow_hot,
fast_cold and slow_cold. The specification's ranges of 1.14 to 1.26 V and -20 to 85 C, together
with the kit's passive corners, allow other combinations in which a block can stop working
although every corner passes. Before the corners count as closed, you run each block's shortest
bench and the whole channel once at each of these crossings.

The crossings have their own configuration, ``crossings/crossings.toml``, with its own limits
file, ``crossings/crossings.limits.toml``. Both sit outside ``signoff/``, so CI does not run them.
Every row in them repeats a limit of the channel limits or of the own rows of the channel
configuration without change. As in the channel configuration, the preamplifier pair is
simulated from its extracted layout and every other block from its schematic.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives (res, cap, hbt)
   * - ``slow_cold_bcs``
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - ``fast_hot_bcs``
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ``fast_hot_wcs``
     - ff
     - 1.14 V
     - 85 C
     - wcs
   * - ``fast_cold_wcs``
     - ff
     - 1.26 V
     - -20 C
     - wcs
   * - ``slow_hot_bcs``
     - ss
     - 1.14 V
     - 85 C
     - bcs

Running the crossings
---------------------

Start the run with:

.. code-block:: sh

   make crossings

It builds the netlists, the logic and the layout of the pair, then runs ``signoff run
crossings/crossings.toml -j 2``. The run takes about
25 minutes on two cores, and its last line is the verdict. To repeat one bench at one crossing,
run for example:

.. code-block:: sh

   signoff sim crossings/crossings.toml discriminator --corner fast_hot_wcs

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Rows
     - Netlist
   * - ``preamp_dc``
     - preamplifier pair
     - ``preamp_headroom``
     - extracted pair
   * - ``preamp_loop``
     - preamplifier pair
     - ``preamp_phase_margin``, ``dummy_phase_margin``, ``preamp_loop_sign``,
       ``dummy_loop_sign``
     - extracted pair
   * - ``shaper_dc``
     - shaper
     - ``shaper_hold_headroom``
     - extracted pair, other blocks from their schematics
   * - ``shaper_start``
     - shaper amplifier
     - ``shaper_start``
     - schematic
   * - ``dac``
     - trim DAC
     - ``dac_span``, ``dac_search_zero``, ``dac_search_shift``
     - schematic
   * - ``discriminator``
     - discriminator
     - ``discriminator_polarity``, ``discriminator_gain_match``
     - schematic
   * - ``channel``
     - whole channel with logic
     - ``done_time``, ``function``
     - extracted pair, other blocks from their schematics

The bias cell has no bench of its own. It is simulated inside ``shaper_dc``, ``dac``,
``discriminator`` and ``channel``.

The blocks of the four-channel macro have three more benches in the same configuration: ``slvs``
and ``slvs_loop`` for the SLVS driver (rows ``slvs_vod_min``, ``slvs_vod_max``, ``slvs_vcm_min``,
``slvs_vcm_max``, ``slvs_edge``, ``slvs_width_error``, ``slvs_loop_pm``, ``slvs_loop_sign``) and
``quad_bias`` for the central bias (row ``quad_bias_mirror``), all on their schematics.

Results
-------

Every figure below comes from one run of ``signoff run crossings/crossings.toml -j 2`` of the
circuits of commit 71d4316, on 2026-12-23 (1508 s of simulation). The run ended
``SIGNOFF PASS``, and every row holds at every crossing. The preamplifier rows
(``preamp_dc``, ``preamp_loop``) come from the extracted pair alone. ``shaper_dc`` and
``channel`` simulate the extracted pair with the other blocks from their schematics, and
``shaper_start``, ``dac`` and ``discriminator`` simulate schematics only. To repeat one
crossing alone, run for example ``signoff sim crossings/crossings.toml preamp_dc preamp_loop
shaper_dc shaper_start dac discriminator channel --corner slow_cold_bcs``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``slow_cold_bcs``
     - ``fast_hot_bcs``
     - ``fast_hot_wcs``
     - ``fast_cold_wcs``
     - ``slow_hot_bcs``
   * - ``preamp_headroom``
     - at least 0.1 V
     - 0.246
     - 0.146
     - 0.145
     - 0.182
     - 0.208
   * - ``preamp_phase_margin``
     - at least 55 deg
     - 100.7
     - 88.1
     - 90.1
     - 90.8
     - 93.0
   * - ``dummy_phase_margin``
     - at least 55 deg
     - 100.4
     - 88.5
     - 92.0
     - 93.8
     - 93.2
   * - ``preamp_loop_sign``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``dummy_loop_sign``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``shaper_hold_headroom``
     - at least 0.2 V
     - 0.214
     - 0.351
     - 0.351
     - 0.361
     - 0.271
   * - ``shaper_start``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``dac_span``
     - at least 80 mV
     - 83.51
     - 83.51
     - 83.51
     - 92.30
     - 83.51
   * - ``dac_search_zero``
     - -0.1 to 0.1 mV
     - -8.0e-09
     - 2.4e-07
     - 2.5e-07
     - 1.5e-07
     - 1.5e-07
   * - ``dac_search_shift``
     - -1.6 to -1.2 mV
     - -1.326
     - -1.326
     - -1.326
     - -1.465
     - -1.326
   * - ``discriminator_polarity``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``discriminator_gain_match``
     - -1 to 1 %
     - -0.0125
     - -0.0004
     - -0.0113
     - -0.0069
     - -0.0127
   * - ``done_time``
     - at most 4 us
     - 2.894
     - 2.894
     - 2.893
     - 2.894
     - 2.894
   * - ``function``
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2

Four-channel macro blocks
-------------------------

The driver and central bias benches were run alone at each crossing, one bench at a time, with
``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` on the circuits of the commit
that added the macro. Every row holds at every crossing. The channel rows above were not run
again for this.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``slow_cold_bcs``
     - ``fast_hot_bcs``
     - ``fast_hot_wcs``
     - ``fast_cold_wcs``
     - ``slow_hot_bcs``
   * - ``slvs.vod_min_mv``, ``vod_max_mv``
     - 197.8, 202.8
     - 199.6, 204.1
     - 199.7, 204.1
     - 200.8, 205.4
     - 198.0, 202.8
   * - ``slvs.vcm_min_mv``, ``vcm_max_mv``
     - 199.7, 219.7
     - 191.6, 204.9
     - 191.6, 203.0
     - 201.1, 216.8
     - 198.7, 216.1
   * - ``slvs.edge_ns``
     - 0.433
     - 0.310
     - 0.306
     - 0.335
     - 0.396
   * - ``slvs.width_error_ns``
     - -0.025
     - -0.031
     - -0.031
     - -0.025
     - 0.004
   * - ``slvs_loop.pm_deg``
     - 83.7
     - 89.4
     - 90.1
     - 85.3
     - 87.9
   * - ``slvs_loop.loop_sign``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``quad_bias.mirror_error_pct``
     - -0.15
     - 0.74
     - 0.61
     - 0.58
     - -0.31

The common mode is highest at the cold crossings because the replica amplifier's output droops
by 8 to 15 mV after each edge and recovers in about 100 ns, which lifts the low pin for that
time. The figure stays 30 mV inside the limit.

The discriminator at fast process, 85 C and 1.14 V with wcs passives
--------------------------------------------------------------------

Before the mend, ``signoff sim crossings/crossings.toml discriminator --corner fast_hot_wcs``
stopped with "Timestep too small" at 37.72 us, on the rising edge of the ramp at hysteresis
code 1. An ngspice error voids the run, so neither discriminator row had a figure there. The
message names node iref, the first node of the deck after vdd, which did not move. The event
was in stage 2 of the discriminator.

Stage 2 gets its hysteresis from a sink current that the pair MK1 and MK2 steers onto z or onto
the mirror diode w. MK2 took its gate from z2 and MK1 from zb, one inverter earlier, so the two
never switched as one pair. On each falling edge of ``tot`` both were off for an inverter
delay, and on each rising edge MK1 closed a loop around the first inverter onto z, the
high-impedance node, with only a few fF on zb and z. In a diagnostic run at this crossing, with
more solver iterations allowed for each step so that the old circuit completes, the sink pulled
the common source h of the pair from 0.55 V to 0.24 V on the falling edge. On two grids of
12 runs each at this crossing, from 70 to 85 C with 1.14, 1.17 and 1.2 V and from 72 to 84 C
with 1.15, 1.16 and 1.18 V, 4 of the 24 runs stopped the same way at a switching edge of the
hysteresis ramps (codes 1, 2 and 3).

MK1 now takes its gate from z3, the output of a new inverter (MI5) on z2, so both steering gates
come from one inverter. In the same diagnostic run h stays above 0.55 V on the falling edge, and
all 24 runs of the two grids complete. The hysteresis grows by 5 to 8 % at typical. The rows of
the discriminator and the DAC hold at the four corners of the channel configuration, and the
whole channel holds its rows at typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, ``fast_hot_wcs``
     - After, ``fast_hot_wcs``
     - Before, typical
     - After, typical
   * - ``discriminator.polarity``
     - void
     - 1
     - 1
     - 1
   * - ``discriminator.gain_error_pct``
     - void
     - -0.011 %
     - -0.00048 %
     - -0.00046 %
   * - hysteresis at codes 1, 2 and 3
     - void
     - 2.88, 4.88, 7.76 mV
     - 2.04, 3.83, 5.97 mV
     - 2.20, 4.11, 6.29 mV
   * - ``discriminator.delay_ns``
     - void
     - 14.2 ns
     - 14.2 ns
     - 14.4 ns

The typical figures come from
``signoff sim signoff/jonto.toml discriminator dac --corner typical``, and the schematic of
the discriminator is simulated in every column.

The channel configuration cannot give a corner other passives through ``at``, so the nearest
case that it can express is fast_cold at 85 C and 1.14 V, with bcs passives. It is kept as the
own row ``discriminator_fast_hot`` on ``discriminator.polarity``.
``signoff sim signoff/jonto.toml discriminator --corner fast_cold --at temp=85 --at vdd=1.14``
gives a polarity of 1 and a gain error of -0.00045 % there. Note that the circuit before the mend
also completed that run, so the row keeps the case in CI but would not have caught the old
circuit. The ``fast_hot_wcs`` runs of this page show the mend.
