Design review
=============

The channel plan was reviewed three times by reading, before the circuits were drawn. Each
reviewer had only the product specification and the plan, worked concrete cases by hand and ran
no simulation. This page keeps every finding with its failing case, its severity, the fix and the
test or run that covers it. A covering run named here is a bench of ``signoff/jonto.toml`` unless
it says otherwise.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The preamplifier core did not invert
     - An NMOS common-source stage 1 with a PMOS common-source stage 2 gives a positive gain, so
       RF and CF close a positive loop and both preamplifiers latch at power-up.
     - high
     - Stage 2 is an NMOS source follower. A small current through RF holds the output about
       0.25 V below the input so the follower fits under the PMOS cascode.
     - ``preamp_loop`` (``loop_sign``, both margins), ``pulse``, ``linearity``
   * - 2
     - The search truncated
     - DAC levels are odd multiples of the step. An offset of 3.80 mV ends at code 32 with
       2.53 mV left, which leaves 0.47 mV of the 3 mV row for everything else.
     - high
     - While ``search`` is high tree B takes the tap one segment up, so the search rounds and
       leaves at most one step.
     - ``dac.search_shift_mv``, ``calibration`` on the two worst seeds
   * - 3
     - The DAC step moved with the resistor corner
     - A string fed by a mirrored current has a step proportional to the sheet resistance. With
       low resistors the span falls to 71.4 mV, under the 80 mV row.
     - high
     - The string is the middle of an rppd divider across the supply, so the step is a ratio.
       The threshold error is taken against the DAC change in the same run.
     - ``dac.span_mv`` at every corner, ``calibration``
   * - 4
     - The dummy loop had too little phase margin
     - With Cd = 8 pF the dummy crosses over at 1.6e9 rad/s, and with real stage-2 loads its
       margin is about 41 degrees at typical.
     - high
     - Cd = 20 pF, and the follower at 0.3 mA keeps its pole three times above the crossover.
     - ``preamp_loop.dummy_pm_deg`` at every corner
   * - 5
     - The hold switches sat in the signal path
     - In series with the pole-zero network a switch adds about 600 ohm to R2 at slow_cold, so
       stage-1 gain falls 18 % and the resistance moves with the signal.
     - medium
     - The switches sit between each network and its summing node, which carries no swing, and
       stay under 1 % of R2 at slow_cold.
     - ``pulse`` and ``linearity`` at slow_cold
   * - 6
     - The wire node settles only through RF
     - 61 pF charges through RF, so a reset released as soon as the supply settles ends the trim
       with the signal preamplifier still moving, and the 5 fC hit after ``done`` is lost.
     - medium
     - ``rst_n`` stays low for 3 RF (60 pF + CF) after the supply settles, 4.6 us at 25 kohm,
       in every whole-channel bench.
     - ``channel`` (supply ramp, reset held, ``hits``), ``calibration``
   * - 7
     - An unknown level could cross into the logic
     - At zero hysteresis and a tiny overdrive ``cmp`` can settle between two bridge thresholds,
       and an unknown reaches a trim bit and the DAC switches.
     - medium
     - The ``cmp`` bridge has one threshold at vdd/2 and both synchroniser flops are reset.
     - ``channel`` and ``calibration`` (bridge and reset); the ``logic`` cases
       ``cmp_unknown_at_decision``, ``cmp_unknown_between_decisions`` and
       ``cmp_unknown_whole_search`` (trim and every output known at every cycle), and
       ``logic.reset_unknowns`` (reset with every input at X, Z and known levels)
   * - 8
     - The synchroniser used up the search wait
     - A bit set on edge 0 and read after two flops on edge 3 leaves the comparator 50 ns to
       settle a 40 mV step at slow_cold.
     - medium
     - Five cycles a bit, so ``done`` comes 58 cycles (2.9 us) after the reset release.
     - ``channel.done_us``, ``calibration.done_us``
   * - 9
     - The worst seeds might not be the ones trimmed
     - Mismatch is drawn per instance in netlist order, so a deck with another kit device ahead
       of the channel draws another chip for the same seed.
     - medium
     - The ``calibration`` command runs the offset deck for seeds 1 to 30 at its corner and trims
       the worst and second worst on the same channel netlist, which comes first in both decks.
     - ``calibration.seed``, ``calibration.pretrim_mv`` and ``calibration.pretrim_difference_mv``
   * - 10
     - CI time with planted faults
     - Each fault reruns its row at every corner, and a fault on the threshold error would add
       32 CPU minutes.
     - medium
     - Faults aim at short benches, and the threshold ramp starts just below the crossing.
     - the CI log's timing

Second review of the plan
-------------------------

A second reading of the plan found three cases. None was simulated at the time. Each was then
run on the circuits as built, and each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Shaper stage 2 had a second stable state at power-up
     - With C2 blocking DC, the stage-2 summing nodes take their level only from the outputs
       through R5. An NMOS input pair at 0.6 V is off when a slow supply ramp leaves the outputs
       at 0 V, and nothing pulls the first-stage nodes down, so the shaper stays dead.
     - high
     - Both stages run their outputs at VDD/3 with a PMOS input pair, which is on when the
       summing nodes sit low. The CMFB sinks enough current to pull the first-stage nodes down
       with the pair fully on, and a reference-gated branch beside the pair takes the tail when
       both inputs sit high.
     - ``shaper_start.start_ok`` from both rails, slow ramp and supply already up, at every
       corner and at fast process, 85 C and 1.14 V
   * - 2
     - Hold moved the stage-1 summing nodes off their input pair's range
     - With the input networks open, R3 alone sets the stage-1 summing nodes to the output common
       mode. At 0.65 V a PMOS pair that suits 0.45 V in run is starved at slow_cold and 1.14 V,
       and the channel can stay dead after ``done``.
     - high
     - The output common mode is VDD/3 in both stages, so the summing nodes sit between the
       preamplifier output and VDD/3 in run and at VDD/3 in hold, where the PMOS pair is on.
     - ``shaper_dc.tail_vsd_hold_v`` at every corner (own row ``shaper_hold_headroom``), which
       reads the stage-1 levels in run and in hold
   * - 3
     - A fixed level shift left the preamplifier output too low at fast process and high
       temperature
     - The output sits at the input device's VGS less a fixed drop across RF. At fast process,
       85 C and 1.14 V the VGS falls by about 0.18 V, the output nears 0.07 V and the follower's
       sink leaves saturation.
     - medium
     - The level-shift current is a replica VGS across an rppd resistor, so the drop across RF
       tracks the input device's VGS and the resistor corner.
     - ``preamp_dc.sink_vds_v`` at every corner and at fast process, 85 C and 1.14 V

The runs below showed how each case stands on the schematic. Each was made with
``signoff sim signoff/jonto.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench and corner
     - Figures
   * - 1
     - ``shaper_start`` at slow_cold, and at fast_cold with ``--at temp=85 --at vdd=1.14``
     - ``start_ok`` = 1 in both, common-mode error 7.1 mV and 3.1 mV, differential error 0
   * - 2
     - ``shaper_dc`` at slow_cold
     - stage-1 summing node 0.282 V in run and 0.373 V in hold, tail source-drain voltage
       0.288 V and 0.214 V, input pair source-drain voltage 0.261 V and 0.334 V
   * - 3
     - ``preamp_dc`` at fast_cold with ``--at temp=85 --at vdd=1.14``, and at slow_cold
     - ``sink_vds_v`` = 0.147 V and 0.245 V

Review of the changed plan
--------------------------

The DC levels and the DAC string changed before the circuits were drawn, so the changed plan was
read once more against the specification. It found five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DAC span could fall short at slow_hot
     - Long, narrow end resistors and short, wide segments have different contact shares, and
       the contact resistance has its own temperature coefficient. The ratio moves with the
       corner. The review estimated 78.5 mV at slow_hot, and the first string gave 80.7 mV in
       ``dac`` at slow_hot.
     - high
     - Every resistor of the string is the same rppd unit in integer counts, and the step is
       VDD/860, so the span is 63 VDD/860 at every corner.
     - ``dac.span_mv`` at every corner
   * - 2
     - The level-shift replica loop is a closed loop of its own
     - The replica device and its follower form a loop that needs its start-up and stability
       shown.
     - medium
     - The loop is fed from the bias mirror, which forces current into the replica at every
       supply level, so it has no state without current. Its start-up is shown with the rest of
       the channel.
     - ``channel`` (supply ramp from 0 V, ``hits``) at every corner, ``preamp_dc``
   * - 3
     - The first start-up bench could pass for the wrong reason
     - Initial conditions set before a slow ramp are lost while the supply is low, so a dead
       state is never tried.
     - medium
     - The start-up bench also starts with the supply at its final value and the outputs at a
       rail, with ``uic``, and runs at slow_cold and at fast process, 85 C and 1.14 V.
     - ``shaper_start.start_ok``
   * - 4
     - Bias mirror noise reached the preamplifier input
     - The 20 uA diode's noise is multiplied by the 1.2 mA source's mirror ratio of 60 at the
       input device's drain.
     - medium
     - An RC filter (100 kohm, 2.4 pF) sits on the preamplifier's mirror gate.
     - ``noise.enc_fc``
   * - 5
     - Tree B's search shift was described twice with different taps
     - The plan described the shift in two places, so a DAC built from both could shift twice.
     - low
     - The DAC cell implements one rule, tap 64 - c while ``search`` is high.
     - ``dac.search_shift_mv``

Review of the first channel
---------------------------

The first channel (commit 9279080) was rebuilt from a clean clone, run as CI runs it, and then
simulated case by case on the schematic with the project's own cells and benches. Five faults
were found. Three sat in the preamplifier pair, so they were repaired before the pair was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The dummy did not reject the supply
     - AC from vdd to the discriminator input gave +7.5 dB at 17.8 MHz at typical and +6.7 to
       +8.9 dB at the other corners. The dummy loop had three times the signal loop's feedback
       factor, so it removed only 3.7 dB, and a few mV of ripple fired the discriminator at
       thr = 3.
     - high
     - The dummy's CF and RF are scaled to the signal loop's feedback factor, its level-shift
       source by the same ratio, and each amplifier has its own bypassed bias.
     - own bench ``supply``, rows ``supply_rejection``, ``supply_ripple_margin`` and
       ``supply_ripple_pulses`` at every corner
   * - 2
     - Overload gave a second pulse
     - 1 and 2 pC gave a second time-over-threshold pulse 130 to 250 ns after the first at
       typical, slow_hot and fast_cold, and the dummy output dipped by 90 mV.
     - high
     - Not repaired. With a bias of its own the dummy no longer dips (2.9 mV on the extracted
       pair), but the second pulse remains. It was traced to the signal preamplifier's recovery
       after saturation, which the shaper cannot undo. The row stands in ``signoff/pending`` with
       its four attempts on the design failures page.
     - own bench ``overload``, rows ``overload_single_pulse`` and ``overload_small_hits`` at
       every corner
   * - 3
     - The amplifiers coupled through their shared bias
     - The dummy output moved by 3.6 % of the signal output on a slow ion-tail pulse and by 25 %
       in overload.
     - medium
     - Each amplifier has its own vbp, vcp, vrep and vls from one shared diode, each with its own
       filter and bypass.
     - own row ``dummy_coupling`` (at most 1 % at 100 fC) at every corner, and
       ``overload.dummy_excursion_mv``
   * - 4
     - A crossing run was void
     - ``discriminator`` at ff, 1.14 V, 85 C with wcs passives stopped with "Timestep too small"
       at node iref at 37.7 us.
     - medium
     - The hysteresis steering pair took its gates from two inverters in turn, so on each edge of
       ``tot`` it closed a loop onto a high-impedance node or left both devices off. MK1 now takes
       its gate from a new inverter on z2, so both gates come from one inverter.
     - the crossing runs on the Crossings page, and own row ``discriminator_fast_hot`` at
       fast_cold, 85 C and 1.14 V, which keeps the case in CI (the old circuit passes it too)
   * - 5
     - The schematics could not be read
     - Every leaf cell was a grid of devices joined only by net labels, with no wire.
     - medium
     - Every leaf cell is redrawn with wires, signal from left to right, vdd at the top and vss
       at the bottom, and a size note beside each device. The trim DAC's string and switch trees
       are vector instances on buses.
     - LVS of the drawn pair against its schematic; the redrawn discriminator, bias and shaper
       amplifier give the same netlist as before, line for line, and the trim DAC the same devices,
       nets and order under new instance names (netgen: circuits match uniquely)

The same review read the two following pieces of work against the plan and found five faults,
three that concern the pair and two that concern the channel model.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6
     - Matching the dummy's feedback factor has side effects
     - With CF near 0.35 pF and RF near 72 kohm, the unscaled level-shift current drops 0.5 V or
       more across RF and puts the dummy output under the sink's headroom. The dummy's noise then
       counts fully, and its lower loop gain raises the bias coupling.
     - high
     - The dummy's level-shift source is scaled with RF, and the bias is split so that the
       coupling does not depend on the dummy's loop gain. The noise cost is recorded with the
       stretch row.
     - ``preamp_headroom`` and ``preamp_headroom_fast_hot``, ``dummy_coupling``,
       ``supply_rejection``, ``input_noise`` (stretch)
   * - 7
     - The planted circuit fault died with the redraw
     - Its patch edited the label grid of ``preamp_pair.sch``, and once the pair is drawn the
       schematic is no longer simulated.
     - high
     - The fault ``stage1_resistor_decimal`` now sits in the hand-written shaper, which is
       neither redrawn nor drawn. It moves the decimal point of one stage-1 input resistor.
     - the faults check (``spec:sensitivity``)
   * - 8
     - The loop bench's copy of RF and CF served both loops
     - After the dummy's network changed, the copy injected 2.9 times the intended signal into
       the dummy loop, so ``dummy_pm_deg`` was wrong.
     - medium
     - Each loop has its own copy, equal to its drawn network.
     - ``preamp_loop`` (``dummy_loop_sign``, ``dummy_pm_deg``)
   * - 9
     - The model fault can't fail the model's agreement
     - The model bench refits the model from the netlist under test, so a circuit slip moves the
       model and the transistors alike and ``model_agreement`` still passes.
     - medium
     - An own row holds the model's own sensitivity to 3 to 5 mV/fC at every corner, and the
       fault ``stage2_feedback_cap_copied`` (C5 given the size of C2 in the hand-written shaper)
       is aimed at it. With the fault the model gives 1.33 mV/fC at typical and agrees with the
       transistors within 0.4 %.
     - the faults check (``spec:model_sensitivity``)
   * - 10
     - The model can't drive the logic bench or the linearity record
     - Without ``hold`` and the search shift, a hit during the search corrupts the model's trim and
       a logic slip that ties ``search`` low passes. A linear model prints 0 % linearity error.
     - medium
     - The model cuts the stage-1 network while ``hold`` is high, steps the stage-1 level on
       reconnection and shifts the DAC by ``search_shift_mv`` while ``search`` is high. The logic
       bench computes the expected codes from the rounding rule. A cubic output term is fitted at
       each corner from a 100 fC pulse against a 20 fC one on the same netlist, as a ratio, so a
       small-signal error does not turn into a large-signal term.
     - ``logic`` case ``hit_during_search`` (without the cut it ends on code 48 against 37) and the
       per-cycle ``search`` checks with 16 random offsets (``search`` tied low gives 381
       failures, tried on a copy); the linearity record of ``make records``

Review of the changed pair plan
-------------------------------

The changed plan of the pair (the dummy's feedback factor matched, a bias for each amplifier,
the main devices split in halves for a common centroid) was read once against the product
specification before it was built. The reader worked cases by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The MIM corner breaks the feedback-factor match
     - The two CFs and Cd are cap_cmim of different sides, so their perimeter shares differ and
       the reader predicted about -4 dB of supply rejection at wcs capacitors.
     - high
     - No change. The corner moves the area and perimeter terms of every MIM together, so the
       ratio shifts only by the difference of their perimeter shares. The row is simulated at the
       wcs corners.
     - ``supply_rejection`` at slow_hot and slow_cold (wcs passives), and the crossings with wcs
       passives
   * - 2
     - The dummy lacks the signal input's pad and ESD parasitics
     - The pad and its protection load ``in`` alone.
     - medium
     - The pad is not part of this IP. The benches give ``in`` 1 pF of pad capacitance, and an
       integration that adds more at the pad must add it to the dummy input too.
     - ``preamp_loop``, ``supply`` (1 pF pad)
   * - 3
     - Cd and the wire return to different grounds
     - Cd goes to vss inside the cell while the wire's capacitance returns to the detector's
       ground, so ground noise between the two enters one input only.
     - medium
     - An integration note: the detector ground must be tied to vss at the pad.
     - not simulated
   * - 4
     - The current budget did not add up
     - The plan's text gave the pair's current twice with different figures.
     - medium
     - The pair draws 3.19 mA at typical, measured by ``preamp_dc``.
     - ``preamp_dc.idd_ma``, ``channel.idd_ma``
   * - 5
     - Each vbp filter has half the capacitance it had when shared
     - With M4's gate alone on each filter, the time constant is about 1.6 us.
     - low
     - Kept. 1.6 us is still far below the shaper's band, and each filter has 2.4 pF to vdd.
     - ``noise``, ``supply``
   * - 6
     - The dummy level shift is a fitted size, not a copy of units
     - A 2.66/1 um device does not track the 8/1 um signal device as a 1:3 copy of unit devices
       would.
     - low
     - Kept, so that the drawn rows stay as they are. Its headroom is a row at every corner.
     - ``preamp_headroom``, ``preamp_headroom_fast_hot``
   * - 7
     - The new benches leave cases out
     - The ripple amplitude, the charge of the coupling bench and the dummy's excursion in
       overload were not named.
     - low
     - ``supply`` uses 10 mV of ripple at the worst frequency, ``coupling`` 100 fC, and
       ``overload`` prints the dummy's excursion.
     - ``supply``, ``coupling``, ``overload``

Review of the four-channel macro plan
-------------------------------------

The plan of the four-channel macro was read against the product specification and the locked
limits before the macro was built. The reader worked cases by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A shared ground passes one channel's overload to the other inputs
     - 2 pC on channel 1 takes its stage 1 off its operating point for about 100 ns, so about
       1.2 mA stops. Across 0.2 Ohm of a shared ground pin that is 0.24 mV against the detector's
       ground, and each other 60 pF wire takes 14 fC, about 55 mV at its discriminator against
       the 8.2 mV of thr = 3. Each ``tot`` edge adds 1.2 pC on the same return.
     - high
     - Each preamplifier pair returns to its own pin ``vss_pre``, the discriminator's output
       inverters move to ``vddd`` and ``vssd``, and every supply and ground pin of the macro
       bench has 1 nH and 0.2 Ohm.
     - ``quad.overload_false_pulses``, ``quad.crosstalk_pct`` at every corner
   * - 2
     - The SLVS common mode leaves its window at slow_hot
     - With the low switches' gates at ``vddo`` their on-resistance goes from 50 to about 80 Ohm
       at slow_hot, so the common mode is 2 mA times 130 Ohm, 261 mV, over 250 mV. At fast_cold
       it is about 165 mV.
     - high
     - A replica of the low switch with an amplifier sets the low switches' gate drive, so the
       low pin sits at vddo/12 at every corner. The amplifier has a stability row.
     - ``slvs.vcm_min_mv``, ``slvs.vcm_max_mv``, ``slvs_loop.pm_deg`` at every corner and at
       two crossings
   * - 3
     - The macro breaks the CPU budget
     - Four ``quad`` decks of about 10 minutes and the driver decks add about 42 CPU minutes to
       the channel's benches.
     - medium
     - Every bench simulates the pair with its fingers merged, command benches run one ngspice
       at a time, the trim deck is shorter and the ``quad`` decks start first. The budget is
       120 CPU minutes with the macro.
     - the CPU time that ``.ci/run`` prints
   * - 4
     - The crosstalk figure could not be measured as defined
     - At the instant of the 100 fC on channel 1, channel 2 carried its own 5 fC pulse of about
       20 mV, which hides a 1 % disturbance, and a window around the peak misses the
       aggressor's falling ``tot`` edge.
     - medium
     - The first 100 fC hit is alone and is measured until its ``tot`` has fallen and its
       baseline is back. The coincident pair follows on channels 3 and 0, then 2 pC on
       channel 1.
     - ``quad.crosstalk_pct``, ``quad.hits``
   * - 5
     - No locked row held the macro
     - The limits held only channel rows, so a macro with three working channels would pass.
     - low
     - ``quad_function`` (``quad.hits`` = 4 at every corner) is a locked row.
     - ``quad_function``

Review of the drawn pair, the model and the flow
------------------------------------------------

The channel with its drawn pair (commit 70fc106) was rebuilt from a clean clone with an empty
HOME, run as CI runs it, then read and simulated case by case.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI would not finish on a two-core machine
     - ``.ci/run`` took 32.7 minutes and 241.6 CPU minutes on eight cores, about two hours on
       two. The 30-seed offset scan is repeated by each of the eight calibration samples, the
       extracted pair is simulated finger by finger (938 MOS devices against 81), and command
       benches ran several ngspice processes at once in a run that already fills the cores.
     - high
     - The pair is simulated from its netlist with parallel fingers merged, command benches run
       one ngspice at a time, the trim deck stops its clock after ``done``, and the decks with
       logic use KLU.
     - the CPU time that ``.ci/run`` prints
   * - 2
     - Sensitivity had 4.9 % of margin
     - 3.147 mV/fC at slow_hot against 3, and 3.885 at fast_cold against 5.
     - medium
     - The stage-2 gain is a tenth higher (R4 from 10 to 9.09 kOhm, C2 from 0.8 to 0.88 pF).
     - ``sensitivity`` at every corner
   * - 3
     - Overload still gives a second pulse
     - 0.5, 1, 2, 5 and 10 pC each give a second pulse 140 to 590 ns after the first.
     - medium
     - For 0.5 to 2 pC, filters on the cascode and level-shift gate bias of both amplifiers
       (see the macro review below, finding 2). 5 and 10 pC are open until the clamp in each
       loop is built.
     - ``overload_single_pulse`` at every corner
   * - 4
     - Noise rose when the dummy was matched
     - 1.09 fC at typical and 1.19 fC at slow_hot against 0.86 fC before. The dummy gives 48 % of
       the output noise power and the signal's PMOS current source 13.5 %.
     - low
     - Open. Lower-gm current sources in both amplifiers and less in-band noise from the dummy
       are the planned repair.
     - stretch row ``input_noise``, listed in ``signoff/pending``
   * - 5
     - Supply rejection falls with the capacitor corner
     - -26.9 dB at typical but -9.3 dB at fast_cold. The signal loop's noise gain follows the
       fixed wire against CF, a MIM capacitor that moves ±10 %, while the dummy's follows a ratio
       of two MIM capacitors.
     - medium
     - Open. A Cd that follows the wire, or less supply gain in each preamplifier, is the planned
       repair. The row still holds at every corner.
     - ``supply_rejection``

Review of the four-channel macro as built
-----------------------------------------

The macro (commit 624819e) was rebuilt from a clean clone with an empty HOME, run as CI runs it,
then read and simulated case by case.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI's time doubled with the macro
     - ``.ci/run`` took 42.9 minutes wall and 238.6 CPU minutes on eight cores, against 30 and
       120. The four ``quad`` decks took 95 CPU minutes, the calibration 50 and the faults 26.
     - high
     - The calibration, model, DAC, channel, flow and ``quad`` decks were cut, each compared
       before and after at one corner (README, CI section), and the two calibration samples of a
       corner share one offset scan. The CI run of commit 3f66277 on a clean clone printed 78.0
       CPU minutes and 863 s of wall time on eight cores.
     - the CPU time and wall time that ``.ci/run`` prints, from the run of commit 3f66277
   * - 2
     - The second pulse began in the linear range
     - 300 and 400 fC gave a second pulse 110 to 140 ns after the first with the preamplifier
       unclipped. After its negative lobe the bipolar pulse rose again to 1.0 to 1.3 % of its
       peak.
     - high
     - The cascode and level-shift gates of both preamplifiers settled in 10 to 70 ns after the
       kick of each pulse, a second slow mode beside RF CF. Each gate now takes its bias
       through 51.5 kOhm (Design failures, "Third lobe of the bipolar pulse").
     - ``third_lobe`` (``linearity.third_lobe_pct``) at every corner
   * - 3
     - The macro deck stopped on simultaneous hits
     - 100 fC on all four channels at one instant and 5 fC on all four 1 us later stopped
       ngspice with "Timestep too small" at 10.213 us at typical.
     - high
     - Nodes of the trim DAC's trees and internal nodes of the kit's resistor and switch models
       had no DC path and went singular, after which the time step collapsed. The deck puts
       10 GOhm from every node to ground (``rshunt``), which moved no figure at typical, and
       starts from the operating point (Design failures, "Macro deck stalled at slow_hot and
       stopped on simultaneous hits").
     - ``quad_function`` with 100 fC and then 5 fC on all four channels at one instant, at every
       corner in the CI run of commit 3f66277
   * - 4
     - The four-channel logic had not been through the flow
     - The flow routed ``jonto_cal`` alone, while the macro simulates ``jonto_quad_cal``.
     - medium
     - ``flow/run.sh`` takes ``jonto_quad_cal`` through the same flow and corners.
     - ``quad_flow_setup_slack``, ``quad_flow_hold_slack`` and ``quad_flow_violations``
   * - 5
     - The DAC's transfer curve judged nothing
     - The ``dac`` deck solved 64 operating points at each corner for a curve that no row read.
     - low
     - The deck keeps its 64 operating points, skips the direct Newton try at each, and prints
       the largest DNL and whether every step rises.
     - ``dac_dnl`` and ``dac_monotonic`` at every corner

Review of the overload, dead-time and run-time plan
---------------------------------------------------

The plan's sections on overload recovery, the dead-time mode and the sign-off run time were read
against the product specification before they were built. The reader worked cases by hand and
ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The clamp had no headroom at slow_cold
     - The stage-1 node rests at 0.754 V and rises about 0.1 V at 100 fC, while the PMOS cascode
       leaves saturation at 0.90 V at 1.14 V, so a clamp with its onset at 130 to 250 fC reaches
       1 mA only where its current source has starved.
     - high
     - Open, the clamp is not built yet. The plan lowers the stage-1 rest level by 0.15 to 0.25 V
       first and asks the clamp's 1 mA below VDD - 0.24 V at every corner.
     - not covered yet, listed in ``signoff/pending``
   * - 2
     - The clamp bounds the amplitude, not the charge that the shaper sees
     - A 10 pC charge held at 250 mV for 10 to 20 ns counts as 300 to 450 fC behind the pole-zero
       network, and a third lobe of 0.4 % then gives 9.0 mV against 7.95 mV for thr = 3.
     - high
     - The third lobe is at most 0.2 % of the peak at 100 fC at every corner (built). The clamp's
       current of at least 1 mA is open with the clamp.
     - ``third_lobe``; the 5 and 10 pC row is not built yet, listed in ``signoff/pending``
   * - 3
     - The run-time plan did not add up
     - The ``quad`` decks took about 24 CPU minutes each against 10 in the plan, and new overload
       rows as separate decks would add 18 to 45 CPU minutes.
     - high
     - The decks were cut and each bench's CPU minutes are recorded (README, CI section): the
       ``quad`` decks took 7 to 8.5 minutes each in the CI run of commit 3f66277. The reset hold
       from a measured settling time is open with the clamp.
     - the CPU time that ``.ci/run`` prints
   * - 4
     - The clamp's leakage limit was too loose
     - 0.1 uA at 40 mV is 6 % of 1/RF at 25 kOhm, which mistunes the pole-zero network at fast
       process and 85 C.
     - medium
     - Open with the clamp: rest conductance under 1 % of 1/RF and under 0.2 uA at the 100 fC
       swing, at fast process, 85 C and 1.14 V.
     - not covered yet, listed in ``signoff/pending``
   * - 5
     - The dead time could mask the first hit after ``done``
     - ``hold`` falls 600 ns before ``done``, the code steps by trim + thr, and a dead time of up
       to 540 ns could start and outlast ``done``.
     - medium
     - Open, the dead-time mode is not built yet. The plan holds the block armed while ``done``
       is low and makes ``done`` a channel input.
     - not covered yet, listed in ``signoff/pending``
