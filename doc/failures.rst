Design failures
===============

Each failure met while the channel was designed is kept here with its cause and fix. Attempts at a
limit that is still missed are recorded under the row they aim at. Figures come from the
schematic unless a note says otherwise.

Preamplifier pair
-----------------

Stage-1 gain too low
   The first input device (L = 0.18 um) with a plain NMOS cascode (L = 0.5 um) gave a stage-1
   gain of about 210, because the NMOS Early voltage at 0.25 V of VDS is only 0.6 to 0.9 V. The
   mid-band loop gain was about 3, so the charge gain was 23 % low. A gain-boosted NMOS cascode
   and long PMOS devices (L = 1 um source, 0.5 um cascode) raised the DC loop gain to 2400.

Cascode gates held only by diodes
   With 10 to 20 kohm on the cascode gates, the cascodes followed the signal above a few MHz and
   coupled the signal and dummy amplifiers. The PMOS cascode bias got a cap_cmim bypass, and the
   booster replaced the NMOS cascode bias diode.

Level-shift follower squeezed
   A 4/2 um PMOS diode above the level-shift follower left it 0.11 V of VDS at typical and none at
   slow_cold. An 8/1 um diode, nearer weak inversion, fixed it.

Follower sink current low
   Drain-induced barrier lowering at L = 0.13 um, with the replica at 0.65 V of VDS and the sink at
   0.2 V, left the sink 30 % low. The sink and replica now use L = 0.18 um.

PMOS source mirror low
   A VDS mismatch between the PMOS source (L = 0.25 um) and its diode made the mirror 15 % low.
   Both now use L = 1 um.

NMOS cascode near triode at the fast, hot, low-supply crossing
   Its VDS was 0.17 V at fast process, 85 C and 1.14 V. A narrower follower and a wider booster
   device restored it.

Loop bench arithmetic
   ngspice has no ``sgn()`` function and its ``cph`` can start a turn off. The loop bench uses a
   comparison for the sign and wraps the phase before it reads the margin.

Dummy did not reject the supply
   The dummy loop had three times the signal loop's feedback factor (CF over about 21 pF against
   CF over 62 pF), so vdd reached the two outputs differently and the shaper passed the
   difference. The worst gain from vdd to the discriminator input was +7.3 dB at 16.5 MHz at
   typical, and 10 mV of ripple there gave a false pulse at thr = 3. The dummy's CF and RF were
   scaled to 0.35 pF and 72 kohm with Cd = 16 units (about 21 pF), its level-shift source by the
   same ratio (2.66/1 um), and each amplifier got its own bypassed bias. ``supply`` then gave
   -26.6 dB at typical and -10.6 dB at fast_cold on the schematic.

Amplifiers coupled through their bias
   vbp, vcp, vrep and vls were shared, so the signal amplifier moved the dummy by 5 % of its own
   excursion at 100 fC and the dummy output dipped by 90 mV in overload. Each amplifier now has
   its own bias from one diode, with its own RC filter and bypass capacitors. ``coupling`` gives
   0.21 % at typical on the schematic, and the overload dip is 0.9 mV.

Stiffer cascode bias rejected
   A larger cascode bias current (MCB 50 um, MCD 100 um) made the cascode gate follow vdd more
   closely, and the supply rejection at fast_cold fell to -4.85 dB. The 10/0.18 um and 3/1 um
   sizes stay.

One loop-bench copy for two loops
   The loop bench emulated both series sources with one copy of the signal RF and CF. Once the
   dummy's network changed, the dummy probe injected 2.9 times the intended signal. Each loop now
   has its own copy, equal to its network.

Dummy loop sign read negative on the extracted pair
   The drawn dummy RF is three rppd strips in series, each with its own contacts, while the loop
   bench's copy was one 271 um strip. The copy's small resistance error, multiplied by a loop
   gain of 2400, turned the 1 kHz loop gain to -645 and ``dummy_loop_sign`` to -1 at every corner.
   The copy is now three 90.33 um strips, and the extracted pair reads +2389 at typical.

Supply coupling of the drawn pair unbalanced
   The first drawn pair ordered each row's tracks by first use and gave the channel slots in
   dictionary order. The dummy input then ran beside vls_dum along the level-shift row (12.2 fF)
   and the signal input beside vdd (18.4 fF), so per unit of CF the dummy input took about three
   times the signal input's coupling. On the extracted pair ``supply_rejection`` was -11.4 dB at
   typical and -3.9 dB at fast_cold, which missed the row. Every row now has explicit metal3
   levels with vss or vdd shields, and the two amplifiers share mirror-image levels. Both
   channels have the same order, with the inputs outermost beside a grounded shield spine. The
   n-well is narrowed under the input tracks, and the resistor band and the Cd exits are
   rearranged. The vdd-following couplings fell to 2.1 fF on ``in`` and 1.5 fF on ``in_dum``.

Input plate did not shield from the n-well
   A vss metal2 plate under the input tracks of the level-shift row removed only 0.9 of about
   4 fF to vdd, because the extractor still found the n-well at the plate's edges. The well was
   narrowed to the level-shift row instead, and the plate was dropped.

Input shields loaded the dummy's feedback factor
   Close vss shields on both sides of each input track and spine raised ``in_dum`` to vss from
   124 to 192 fF and ``in`` to vss from 59 to 112 fF. The dummy's feedback factor fell about
   0.7 % below the signal amplifier's, which cost about 4 dB of supply rejection at typical.
   Empty levels and an empty channel slot beside the inputs, and a first-row exit for Cd's top
   plate, brought them back to 142 and 73 fF. The rest comes from Cd's own top-plate edges
   (84 fF), so the dummy's feedback factor stays about 0.55 % low. Trimming Cd in the schematic
   would remove it and has not been tried.

Bias gate loads unequal between the amplifiers
   With the dummy's bias capacitors 130 um higher than the signal amplifier's, vbp_dum carried
   5.7 fF more to ground than vbp_sig, and supply rejection at slow_hot was -9.7 dB against
   -14.4 dB on the schematic. The signal column's bias capacitors now sit at the dummy's height,
   and each M3 and M4 gate stack ends on vdd, so vbp carries 26.36 and 26.43 fF to vss. Slow_hot
   reached -11.5 dB, and fast_cold moved from -11.5 to -9.3 dB, because the two corners pull in
   opposite directions on this load. A few fF of asymmetry on vbp moves the figure by several dB.

Trim DAC and discriminator
--------------------------

DAC span short at slow_hot
   The first string had long, narrow end resistors and short, wide segments. Their contact shares
   differ, and the contact resistance has its own temperature coefficient, so the divider ratio
   moved with the corner and the span fell to 80.7 mV at slow_hot. Every resistor of the string is
   now the same rppd unit in integer counts, and the step was raised to VDD/860, which gives
   83.5 mV at slow_hot.

Discriminator bench printed empty figures
   Vectors made after an analysis belong to that analysis's plot and are gone after the next one.
   The figures are now made before the first analysis and filled by index.

Void run at the fast, hot, low-supply crossing
   ``discriminator`` at ff, 1.14 V, 85 C with wcs passives stopped with "Timestep too small" at
   37.72 us on a hysteresis ramp, so the run gave no figure. The hysteresis steering pair took its
   gates from two inverters in turn, MK1 from zb and MK2 from z2. On a rising edge MK1 closed a
   loop around the first inverter onto z, and on a falling edge both were off for an inverter
   delay while the sink pulled their common source h from 0.55 V to 0.24 V. Four of 24 runs on two
   grids at that crossing (70 to 85 C, 1.14 to 1.2 V) stopped at such an edge. MK1 now takes its
   gate from a new inverter (MI5) on z2, so both gates come from one inverter. h stays above
   0.55 V, all 24 runs complete, and the hysteresis grows 5 to 8 % at typical. The node named in
   the message, iref, is the first node of the deck and did not move.

Discriminator redraw changed a width
   The first wired drawing of the discriminator gave MH1 a width of 0.3 um instead of 0.6 um.
   A comparison of its netlist with the one of the label grid, device line by device line, caught
   it before the drawing was kept, and the width was corrected. The two netlists are now the same
   apart from the schematic path comment.

Shaper
------

Common-mode loop read with the wrong sign
   In hold, and in stage 2, the summing nodes follow the output common mode, which closes a
   second, positive common-mode path through the output conductance of the tail source M7. At
   1 kHz the loop gain read about -43, although the loop is stable. The loop bench now takes each
   loop's sign from the phase at the frequency where the loop gain is 10 dB, where that path is
   small. A cascoded tail would remove the path, but there is no headroom for it at slow_cold.

Common-mode margin short at fast corners
   With a 4 um CMFB pair (M13, M14) the common-mode margin was 58.7 degrees at fast_cold and
   57.9 degrees at fast process, 85 C and 1.14 V. A 3 um pair gives 62.0 and 60.9 degrees.

CMFB tail in triode at slow_cold
   M8 has 0.14 V across it at slow_cold against a saturation voltage of 0.163 V, so the stage-1
   output common mode sits about 12 mV below vcm there. A narrower CMFB pair pushed the error to
   22 mV, so 3 um was kept. Halving the current density of the whole PMOS mirror family (M0, M7,
   M8, M9, M10) is the fix still to try.

Shaper level bench slow at fast_cold
   In the CI run of commit fea4786, ``shaper_dc`` took 561 s at fast_cold against 29 to 38 s at
   the other corners, and it ended the spec check last, which put CI at 2031 s, beyond its 30
   minutes. The deck ran an 8 us transient of two channels at rest to settle the wires. With
   ``option acct``, a 1 us stretch of it took 21 Newton iterations per time point at fast_cold
   (2714 for 130 points) against 8 at typical (610 for 73), so the two channels at rest, one of
   them in hold, converge slowly in a transient at that corner. Deciding the two discriminators
   with code 40 did not help: the whole 8 us ran 354 s alone. The transient moved no level from
   its starting operating point in the sixth digit, so the deck now reads the levels from an
   ``op``: the same eight figures at fast_cold in 29 s for the whole bench
   (``signoff sim signoff/jonto.toml shaper_dc --corner fast_cold``).

Third lobe of the bipolar pulse (row ``third_lobe``)
----------------------------------------------------

After its negative lobe the differential discriminator input rose again to about 1 % of the
peak, 120 to 200 ns after the charge, in the linear range. The lobe scales with the charge, so
300 and 400 fC gave a second time-over-threshold pulse with the preamplifier far from clipping.
The linearity bench of commit 624819e, with the ``third_lobe_pct`` measurement added
(``signoff sim signoff/jonto.toml linearity --corner CORNER``, extracted pair), gave 0.994 % at
typical, 0.797 % at slow_hot, 1.222 % at fast_cold and 0.720 % at slow_cold against 0.2 %.

Source
   Three runs at typical with the bench's 100 fC pulse located it. The shaper's own networks
   (the kit's rppd and cap_cmim as in the chain) with ideal amplifiers gave 0.003 % from an
   ideal RF CF exponential of the same charge, and 0.81 % from the signal and dummy outputs
   recorded in a transistor run with the extracted pair. The transistor shaper, in that same run,
   gave 0.99 %. The lobe therefore comes from the preamplifier's output, and the transistor
   shaper adds about 0.2 %. The recorded output dipped 1.0 mV (1.5 % of its 67 mV peak) below
   rest 136 ns after the charge, which a single RF CF tail never does.

   Bias nodes were then held one at a time by 1 uF in scratch copies of the netlist. On the
   schematic, holding the PMOS cascode gate (vcp) removed the preamplifier's dip (-0.04 mV
   instead of -0.84 mV), holding the level-shift gate (vls) halved the lobe, and holding the
   booster output with every bias node removed the lobe altogether. The stage-1 node swings
   81 mV at 100 fC and kicks vcp through the gate-drain capacitance of M3 (800 um), and the
   follower output kicks vrep through that of M6, which MF passes on to vls. Each of those nodes
   settled through a diode and its bypass capacitors in 10 to 70 ns, inside the shaper's band,
   and the current that MLS and M4 delivered meanwhile was a second slow mode beside RF CF,
   which one pole-zero network cannot cancel. The shaper's own pole pairs were not the cause.

Attempt 1, the booster
   Twice the booster load (MGL 200 um), twice the booster device (MG 80 um) and a longer booster
   device (L = 0.5 um) left the lobe at 0.79, 0.80 and 0.82 % on the schematic at typical.

Attempt 2, the pole-zero network
   C1 from -10 % to +10 % moved the lobe from 0.64 to 1.04 %, because the dip is a second mode
   and not a mistuned first one.

Attempt 3, the cascode bias current
   Half the current in the cascode bias (MCB 5 um, MCD 1.5 um) gave 0.25 %, a quarter 0.05 %,
   but with 3.8 % and 11.6 % less gain: a slow but high-impedance vcp follows the signal through
   the pulse and lets vrep move it through MCB. Four times the bypass on vcp gave 0.48 %.

Fix
   A 51.5 kohm rppd (the size of RB) now sits between the cascode bias diode and the M3 gates
   with their bypass capacitors, and another between the level-shift diode and the gate of MLS
   with CLS, in both amplifiers. Each gate now settles in 0.34 us and 0.07 us, so its share
   reaches the shaper as a slow step that the bipolar shaping rejects, and MCB and MF no longer
   reach the gates directly. With the cascode filter alone the schematic gave 0.016 to 0.037 %
   at the four corners, and the extracted pair 0.017 to 0.165 %, where holding vls still
   brought fast_cold from 0.165 to 0.011 %, so the level-shift gate got its filter too. The
   filters cost 4.5 % of gain, which R4 (8.68 kohm) and C2 (0.92 pF) restore. The
   linearity bench of commit 9f9ef5a gave 0.036, 0.026, 0.045 and 0.024 % at typical,
   slow_hot, fast_cold and slow_cold, on the extracted pair. The same filters lowered the input
   noise estimate (1.035 fC at typical against 1.09) and left the supply rejection at -9.5 dB
   at fast_cold (``signoff sim signoff/jonto.toml preamp_loop supply coupling noise preamp_dc
   shaper_loop``, every corner).

Overload recovery (row ``overload_single_pulse``)
-------------------------------------------------

The row was missed from the first channel until the bias filters above. The notes below
record the attempts before them.

0.5, 1 and 2 pC each give a second time-over-threshold pulse 140 to 320 ns after the first, so
``overload.large_single`` is 0 of 3. Every 5 fC hit 1 us later is detected (``small_hits`` = 3).
The baseline run was ``signoff sim signoff/jonto.toml overload --corner typical`` on the extracted
pair: signal excursion 445 mV, dummy excursion 2.9 mV, and the signal output dips 6.7, 15.7 and
24.1 mV below rest 140 to 215 ns after 0.5, 1 and 2 pC. The attempts below ran at typical with
1 pC unless they say otherwise, in scratch decks outside the project.

Attempt 1, a bias for each amplifier
   With its own bias the dummy no longer dips in overload (0.9 mV on the schematic instead of
   90 mV), but the second pulse stayed at every charge. The shaper output overshoots by 41 mV
   after its negative lobe, against 9.8 mV for thr = 3.

Attempt 2, a stiffer cascode bias
   More current in the cascode bias (MCB 100/0.18 um, MCD 30/1 um) cut the preamplifier's own
   dip from -14 to -0.5 mV, and a larger bypass (4 x 40 um, 9.6 pF) brought the overshoot to
   11.2 mV at best, still above the threshold. The stiffer bias also made the cascode gate follow
   vdd and worsened the supply rejection, so it was not kept.

Attempt 3, clamps in the shaper
   Feedback clamps across shaper stage 1 (and stage 2), biased from ideal sources, cut the
   stage-1 clip from -896 to -653 mV, but the overshoot stayed at 29 mV.

Attempt 4, the shaper's input common mode
   At 1 pC the stage-1 summing nodes rose by 187 and 124 mV and the tail node to 0.925 V, but the
   tail device kept 0.275 V of VDS against a VDSAT of 0.183 V and lost only 6 % of its current.
   Stage 1 was back at virtual ground 50 ns after the charge, more than 100 ns before the second
   pulse began, so the input common mode is not the cause. The shaper was then driven by the
   preamplifier outputs recorded in a 1 pC run. The transistor shaper gave +45.8 mV after the
   negative lobe, and the same networks with ideal amplifiers gave +42.7 mV (21.7 and 20.7 mV at
   slow_cold, against 9.3 mV). A shaper that stays linear can remove only that difference of 1
   to 3 mV, so input common-mode control, tail headroom, a firmer CMFB or a stage-1 clamp cannot
   meet the row.

Cause and next step
   The second pulse comes from the signal preamplifier's recovery. After saturation its output
   dips below rest and returns faster than RF CF, and the pole-zero network reads both as a
   negative input charge. The shaper load does not change this waveform. Holding the signal
   cascode gate with an ideal source removed the dip (-1.0 mV) but left 20 to 26 mV at the shaper
   output, and an ideal clamp on the stage-1 node at 0.85 V left 17.8 mV. The row stays in
   ``signoff/pending`` until the preamplifier pair keeps its stage 1 out of saturation and its
   cascode and level-shift bias steady through overload, which needs the pair redrawn.

Fix
   The bias filters of the third lobe (above) keep the cascode and level-shift gates steady
   through overload too. ``signoff sim signoff/jonto.toml overload --corner CORNER`` of commit
   7d6bb42 with the extracted pair gave one pulse for each of 0.5, 1 and 2 pC and every 5 fC hit
   at all four corners. After the pulse of 2 pC the discriminator input rises 3.35 mV at
   typical, 2.50 at slow_hot, 4.02 at fast_cold and 2.20 at slow_cold, against about 8 mV for
   thr = 3, and the preamplifier output dips 5.3 to 7.8 mV below rest. What is left is the
   preamplifier's saturation, which a clamp in stage 1 addresses for 5 and 10 pC.

Calibration
-----------

Trim deck lost its logic after a DC sweep
   The first trim deck found its pre-trim offset by a DC sweep and then ran the transient. The
   Icarus process behind d_cosim runs once per ngspice session, so the transient ran without logic
   and ``done`` never rose. The trim deck is now a single transient. A triangle of injected current
   during reset finds the flip point from both sides, so the comparator delay cancels, and the
   calibration command treats the simulator's reuse message as a failed run.

Channel model
-------------

Two real poles per block missed slow_cold by 3.7 %
   The first fit gave each block a numerator and two real poles. The shaper stages' poles came out
   complex (Q of 0.60 to 0.68 from the amplifiers' own dynamics), so each stage now has a pole
   pair with its T and Q. The preamplifier's fit then missed its transimpedance by 5 to 6 % of
   its peak, and the model's sensitivity was 3.7 % high at slow_cold (3.29 against 3.17 mV/fC).
   The loop splits the RF-CF pole into a pair with a zero, so the preamplifier now has one zero,
   a real rise pole and a pole pair. Its fit error fell to 0.5 to 0.7 %, and the agreement to
   1.5 % or better at every corner.

Stage-2 fit caught on a wrong solution
   With the planted fault ``stage2_feedback_cap_copied`` the iterated fit of stage 2 settled on a
   pole pair near 240 MHz and a 100 % error, and the model bench stopped on the sign check instead of
   printing a figure. Points above 100 MHz, where the amplifiers add phase that the stage's form
   lacks, led it there. The fit now stops at 100 MHz and the bench fails outright on any fit
   error above 20 %. The faulted stage then fits to 6.7 %, and the model's own sensitivity falls
   to 1.33 mV/fC.

Calibration logic bench
-----------------------

``$isunknown`` in Icarus 13
   The first logic testbench passed ``!$isunknown(...)`` straight to a checking task, and Icarus 13
   gave a wrong value there. Every known output was reported unknown (737 failures on the
   unchanged logic). Both testbenches now reduce with XOR and compare with 1'bx.

Testbench races
   The first testbench changed ``hyst_pin`` and ``thr`` at the falling edge where its monitor
   samples, and it took the search result one cycle before bit 0 was decided. Both gave false
   failures. Stimulus now changes 5 ns after the falling edge, and the trim is read once the
   release state begins.

A missing search shift that the code sweep alone misses
   With the offset at the centre of a code's interval, a search without the shift lands exactly
   on its decision point, and the model keeps its previous comparator state, so the sweep of all
   64 codes does not catch a ``search`` tied low. The per-cycle checks of ``search`` and the 16
   random offsets do (381 failures with ``search`` tied low, tried on a copy).

Calibration logic flow
----------------------

Pin beside a rail via stack
   With the pins free to go on any edge, ``clk`` landed on the left edge at the height of a row
   rail. The rail runs out to the ring there and climbs to it through a via stack. The detailed
   router took 19 iterations and 68 s to clear the one Metal3 spacing error between the two. The
   inputs now go on the bottom edge and the outputs on the top edge. Routing is then clean after
   three iterations in 16 s, and the whole flow takes 60 s instead of 102 s.

Synthesis clock period of zero
   The platform reads the clock period from an SDC line ``set clk_period`` or from a number after
   ``-period``. The SDC first named the variable differently, so ABC ran with ``-D 0``. The
   variable is now ``clk_period`` and ABC gets 50000 ps. The routed figures did not change.

Per-corner slack commands
   The OpenSTA in this OpenROAD rejects ``-corner`` (STA-0562), and its ``report_worst_slack``
   has no per-corner option. The final report adds a short script that takes the worst slack at
   each corner from ``find_timing_paths -scenes``. Its figures match those of a separate session
   with the final database and SPEF loaded.

Make overhead and a second thread
   The flow ran stage by stage with two OpenROAD threads and took 88 CPU seconds for
   ``jonto_cal``, of which the tools' own logs account for about 50 s. The rest is make, which
   reads the platform's configuration again for every step. A second thread raised the CPU time
   of the four-channel logic from 134 to 151 s and gave the same routes and slack. Each design is
   now one make call on one thread that stops at the final report, and ``jonto_cal`` costs 67 s.

Four-channel logic routing time
   At the placement density of ``jonto_cal`` (0.60) the four-channel logic took 134 CPU seconds,
   most of it in four detailed-routing passes that clear Metal2 spacing errors between
   neighbouring cells and in pin access, which global and detailed routing each run once. At
   0.40 it took 117 s and at 0.30 it took 123 s, with one added antenna repair pass. Every try
   routed clean. The density is 0.40. Its slack is 8.28 ns (setup) and 0.116 ns (hold) at the
   worst corner, with no route violation (``signoff sim signoff/jonto.toml flow``).

Datasheet benches
-----------------

Trim DAC sweep lost between operating points
   A first try at the full-code sweep created its result vectors after an analysis. Each op opens
   a plot of its own, so the next point could not see them and the loop stopped after one code. A
   later try wrote the results with wr_singlescale and ngspice refused, because vectors in the
   constant plot have no common scale. The deck now keeps the results in the constant plot and
   copies them into a new plot whose first vector, the code, becomes the scale for wrdata.

CI time
-------

CI beyond its 30 minutes
   The CI run of commit a37d25a, with the shaper level bench already fixed, took 1965 s, of
   which the spec check took 1703 s: every core was busy, so the time follows the total
   simulation work. The largest parts were the calibration, whose two samples at each corner
   each run the offset deck for 30 seeds before their trim, the linearity and overload decks,
   and the model's pulse deck, which the model fault runs again. Four cuts followed, each
   compared with the deck before it at one corner:

   - ``offset``: one sweep from -300 to 300 nA in 4 nA steps instead of a coarse and a fine
     sweep, and no direct Newton try. Each sweep starts from an operating point, which took
     535 of the deck's 1242 Newton iterations for seed 1 at typical, and direct Newton never
     converged before gmin stepping. The flips of seeds 1 to 30 lay within 8.3 mV at every
     corner in the run of a37d25a, and the range holds about 30 mV either side. The offsets
     keep their 4 nA steps, but the grid moved: the largest at typical is 7.50 mV against
     7.70 mV (``signoff sim signoff/jonto.toml offset --corner typical``, 87 s on four cores).
     ``calibration`` at slow_cold trimmed the same seeds with the same threshold errors,
     0.9011 and 0.8235 mV.
   - ``linearity``: steps of at most 0.5 ns instead of 0.25 ns. At typical the walk moved from
     8.809 to 8.885 ns and the linearity from 0.150 to 0.137 %, and at slow_cold from 10.58 to
     10.63 ns and 0.9008 to 0.9003 %; the run at typical took 124 s instead of 228 s.
   - ``overload``: steps of at most 2 ns instead of 0.5 ns. The counts did not change, the
     excursions moved from 441.5 to 441.7 mV and 1.843 to 1.844 mV at typical, and the run
     took 82 s instead of 247 s.
   - ``model_pulse``: steps of at most 0.5 ns instead of 0.2 ns. The transistor sensitivity
     moved from 3.5527 to 3.5542 mV/fC and its peaking time from 18.78 to 18.94 ns at typical,
     and the pulse deck took 59 s instead of 129 s.

   Times are of single runs beside other runs on this machine, so they compare roughly. The CI
   run of commit 8e11e3b, with the four cuts, took 1752 s (spec check 1500 s, faults 180 s),
   within the 30 minutes by 48 s.

   A fifth cut was tried and dropped: bench clock edges of 5 ns instead of 1 ns in the trim and
   channel decks, since 88 % of the trim deck's time points came after the clock started (about
   100 in each 0.5 us before it and 1,100 after). The trim deck of seed 18 at typical ran 270 s
   instead of 315 s, with the same pre-trim reading and 0.2 uV more threshold error, but the
   channel deck at slow_cold stopped with "time reversal in Icarus Shim VPI": the logic's
   co-simulation had run ahead of a time point that ngspice then rejected
   (``signoff sim signoff/jonto.toml channel --corner slow_cold``). The 1 ns edges stay.

Offset nodeset taken past the flip
   The calibration's offset scan now gives seeds 2 to 30 the operating point of seed 1 as a
   nodeset, so that only seed 1 runs gmin stepping. The first nodeset came from the end of seed
   1's sweep, at +300 nA, where the comparator has flipped. From it Newton failed at -300 nA, and
   10 of 29 seeds at fast_cold and 14 at slow_cold fell back to gmin stepping, so those scans
   took 116 to 143 s. The nodeset now comes from an operating point at the sweep's start. The
   scans take 76 to 78 s, and every offset is the same to six digits at all four corners.

One offset scan for both samples of a corner
   Both calibration samples of a corner draw the same 30 seeds, and each ran the whole offset
   scan before its trim: in the CI run of commit 8b76f63 the scan took about 90 s of each
   sample's 160. The first sample to reach the scan now writes its offsets to a file beside the
   run folders, named by a digest of the corner's header, the netlist and the offset deck, and
   holds a file lock while it scans; the other sample waits on the lock and reads the file.
   ``signoff sim signoff/jonto.toml calibration --corner typical -j 2`` took 143 CPU s for both
   samples, trimmed seeds 14 and 17, and gave a largest threshold error of 1.338 mV, which that CI
   run printed as 1.34 mV.

Coarse-then-fine offset sweep dropped
   A 20 nA sweep followed by a 4 nA sweep over the flip's interval needs a second operating point
   within 2 mV of the flip, where the comparator's gain is high. From the nodeset, 5 of 7 seeds
   fell back to gmin stepping, taking up to 12 s a seed, and for seed 5 the 4 nA interval held no
   flip. The single 4 nA sweep stays.

Trim from the operating point read the shaper too early
   The trim deck now starts from the operating point with the supply up instead of the reset
   hold, which the ``channel`` bench keeps showing. At the operating point the logic's outputs
   are low (code 0, hold and search low) and reach their reset levels 1 ns into the transient.
   With the offset sweep starting at 0.1 us, the pre-trim reading of seed 14 at slow_hot was
   -8.566 mV against -8.697 mV from the ramped deck. The deck waits 0.5 us, which gives
   -8.6967 mV, and a 1 us wait gives the same. The co-simulation hang once seen at the start of
   such a transient had the stack trace of the missing-logic hang above and did not recur in 17
   trims from the operating point at all four corners.

Clock pad RC removed and restored
   Without the 50 Ohm and 0.5 pF on the clock and reset pins, the trim of seed 5 at typical kept
   4,268 instead of 7,232 time points and took 32 s instead of 66 s with the same figures. The
   specification asks every bench to feed its pins through a real source impedance, so the RC
   stays in the trim, channel and macro decks.

DAC curve by continuation
   A DC sweep of a code voltage decoded by B sources needed gmin stepping at every code, because
   off switches leave tree nodes with no DC path, and at slow_hot it stopped at code 11. A
   transient stepping the code every 50 ns cost about as much as the 64 operating points and read
   up to 1.7 uV off the DC curve. The deck keeps the 64 operating points and skips the direct
   Newton try, which failed at every one of them: 94 instead of 221 iterations a point.

Macro deck stalled at slow_hot and stopped on simultaneous hits
   In the CI run of commit 8b76f63 the ``quad`` deck at slow_hot had not ended after 30 minutes,
   and ``signoff sim signoff/jonto.toml quad --corner slow_hot`` of commit f1c159f alone had not
   ended after an hour. Copies of that deck that printed ``rusage`` every 0.1 us showed the cause:
   from about 6.0 us, during the 16 settling cycles with nothing switching but the clock, each
   0.1 us took 5,400 to 7,100 Newton iterations for about 220 accepted time points, against about
   340 iterations for 140 points in a healthy stretch, and the time step after each clock-edge
   corner fell to 3e-16 s. Which stretch went bad moved with any change to the time points (the
   same deck with more stop points ran through 6.52 us at four iterations a point), so it was
   numerical and not the circuit. Starting the deck from the operating point gave the reason in
   its log: "singular matrix" at the internal nodes of the trim DAC's string resistors and of its
   switches, beside the models' vmax warnings on the same resistors, then "Timestep too small"
   at 1.276 us at typical and 1.326 us at fast_cold, on a falling clock edge. The DAC trees leave
   nodes behind off switches with no DC path, and 1,820 string resistors add two internal nodes
   each. 100 fC on all four channels stopped the same way at slow_cold, 44 ns after the charge,
   as the four pulses ended together.

   ``.option rshunt`` gives every node, internal ones included, a path to ground. With 1e12 Ohm
   the deck with its supply ramp ran at all four corners (729, 797, 783 and 794 s, eight decks
   side by side), but started from the operating point its operating point failed at fast_cold
   after source stepping, and the four simultaneous 100 fC hits still stopped it at slow_cold.
   With 1e10 Ohm (0.1 nA/V) the operating point at fast_cold converged by gmin stepping and the
   deck below ran at every corner. Against the ramp deck at typical it moved no figure: ``hits``
   4, ``done_us`` 2.894, ``crosstalk_pct`` 0.03754 against 0.03762, ``idd_a_ma`` 16.67 against
   16.64, ``idd_o_ma`` 8.773.

   The macro deck now starts from the operating point with the supplies up, releases its reset
   after 0.5 us, stops its clock one cycle after ``done``, and carries 100 fC on all four channels
   at one instant and 5 fC on all four 1 us later before its 2 pC. The runs of this deck, each with
   ``signoff sim signoff/jonto.toml quad --corner CORNER -j 1`` beside the three others and one
   calibration run, on eight cores:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Wall time
        - Figures
      * - typical
        - 427 s
        - ``hits`` 4, ``done_us`` 2.894, ``crosstalk_pct`` 0.03754, ``overload_false_pulses`` 0, ``idd_a_ma`` 16.67, ``idd_o_ma`` 8.773
      * - slow_hot
        - 504 s
        - ``hits`` 4, ``done_us`` 2.894, ``crosstalk_pct`` 0.03879, ``overload_false_pulses`` 0
      * - fast_cold
        - 473 s
        - ``hits`` 4, ``done_us`` 2.893, ``crosstalk_pct`` 0.04398, ``overload_false_pulses`` 0
      * - slow_cold
        - 516 s
        - ``hits`` 4, ``done_us`` 2.893, ``crosstalk_pct`` 0.0667, ``overload_false_pulses`` 0

Schematics
----------

Schematic redraws changed the device and port order
   The first wired drawing of the shaper amplifier listed M13 to M16 after the Miller and sense
   devices. The first one of the trim DAC listed the top string before the bottom string and put
   ``dacp`` and ``dacn`` first in the port list, which would have connected the cell wrongly in
   every bench. Devices, sizes and connections were otherwise unchanged. A comparison of each
   netlist with the one of its label grid, device line by device line, caught both before the
   drawings were kept, and the old order was restored. The order matters because mismatch is
   drawn per instance in netlist order, so a new order gives another chip for the same seed.

SLVS driver
-----------

Replica error of 19 mV at slow_hot
   With 32 um low switches the replica amplifier had to drive the low gates to about 0.91 V, only
   0.23 V under vddo. Its PMOS mirror loads (4/1 um) went into triode and the NMOS pair sat just
   above saturation, so the amplifier's gain fell to about 25 dB. Longer devices alone did not
   help. The low switches were doubled to 64 um, which brings the gate drive down to 0.65 to
   0.77 V, near the mirror diode's level, and the loads became wide weak-inversion devices
   (40/2 um). The worst error at the operating point is now about 7 mV.

Edges of 1 ns and the source node at 1.03 V at slow_cold
   After the low switches grew, the low-side predriver on the replica's output was too weak to
   turn them on quickly. For a moment no switch conducted and the 2 mA source left saturation.
   Large pull-ups (16 um on the replica output) with small pull-downs (1 um) on the low gates,
   and the same skew on the high gates, turn each switch on before its partner turns off. The
   edges are now 0.34 to 0.43 ns.

First driver bench run void
   ``vdd`` is a parameter and not a vector inside ``.control``, so the first run of ``slvs``
   stopped. The deck now takes half the supply from ``.csparam``.

Central bias
------------

Plain mirrors missed the 2 % row
   Simple 1:1 mirrors at L = 2 um gave +5.3 % at fast_cold and -3.0 % at slow_cold on the channel
   outputs and up to +8.3 % on the driver references, because their output conductance of about
   20 %/V met 0.2 to 0.35 V of drain-voltage mismatch. L = 4 and 8 um barely helped. The mirrors
   are now low-voltage cascodes whose gates come from a 0.5 x 12 um rppd in each diode branch.

First cascode sizing starved the NMOS sink
   With 38 um resistors and 4 um NMOS cascodes the PMOS cascode gate fell to about 0.2 V at
   slow_hot, the NMOS sink left saturation and the channel outputs were 17 % low. 12 um
   resistors, 32 um PMOS and 16 um NMOS cascodes, all at L = 2 um, fixed it.

Bus pins in the schematic
   A bus output pin wrote ``ib0,ib1,ib2,ib3`` as one name into the subcircuit line, and bus taps
   feeding named pins made xschem stop with "Bus tap shorted". The vector instances now end in a
   bus label that expands to ``ib0`` to ``ib3``, and four scalar pins join it by name.

Four-channel logic
------------------

Wide co-simulation port stalled ngspice
   With one 41-bit output port, d_cosim with Icarus hung at full CPU on the first time step, while
   a 32-bit port ran. The wrapper gives its outputs as two ports of 20 and 21 bits, which join in
   declaration order, so the instance list of the subcircuit keeps one output vector.

Counts read twice by the logic bench
   The bench printed each testbench's own counts on its progress stream in the ``name = value``
   form, and ``signoff`` read those as figures, so ``logic_cases`` failed. Only the sums now take
   that form.

Four-channel macro
------------------

Every channel dead in the first macro run
   The first ``quad`` run at typical gave no pulse on any channel, and the shaper outputs sat at
   0 V. The schematic of the preamplifier pair used xschem's global supply label, so its netlist
   and Magic's extraction of the pair both declared ``.GLOBAL vdd``. In the single-channel benches
   the supply node is named ``vdd`` and nothing showed. In the macro the analog supply is
   ``vdda``, and every subcircuit pin named ``vdd`` joined the global node, which nothing drove.
   An operating point with ``vdd`` tied to ``vdda`` brought the channels up (16.6 mA). The pair's
   two supply labels are now local labels, and neither netlist declares a global node.

Macro deck too slow for the CPU budget
   With the default solver the first working ``quad`` run at typical had not ended after
   22 minutes. A 1 us piece of the deck spent half its time in matrix factoring, with a quarter
   of the time points rejected. KLU gave the same time points with half the factoring time.
   The logic's code models lower the step tolerance to 1, and ``xtrtol=7`` cut the channel deck
   from 13,105 to 8,668 time points with the same figures. Stopping the clock six cycles after
   ``done`` removes about 80 clock cycles. The first 28 ns of the run still took 3,500 time
   points while the supply pins rang against the die, and with ``xtrtol=7`` the run stopped
   with "Timestep too small" at 8.30 us, during the search. Damped decoupling on each supply pair
   of the macro fixed both. The runs at typical, each with
   ``signoff sim signoff/jonto.toml quad --corner typical`` on a variant of the deck:

   .. list-table::
      :header-rows: 1

      * - Deck
        - Time points
        - CPU
        - Figures
      * - KLU, no decoupling
        - 22,083
        - 18.2 min
        - hits 4, crosstalk 0.133 %
      * - KLU and ``xtrtol=7``, no decoupling
        - void
        - 10.8 min to the stop
        - none
      * - KLU, decoupling
        - not counted
        - 17.5 min
        - hits 4, crosstalk 0.041 %
      * - KLU and ``xtrtol=7``, decoupling (kept)
        - 10,840
        - 11.5 min
        - hits 4, crosstalk 0.037 %

   The crosstalk fell with the decoupling because the pins no longer ring after each hit.

Repeated time point in the macro waveform
   The first ``quad`` run at slow_hot ended without figures because its waveform held two rows at
   5.876 us with the same time, which the waveform reader refused as time that does not increase.
   The logic's event steps can write a second row at one time. The reader now keeps the last row
   of a repeated time and still refuses time that goes back. The same waveform then gave four
   hits and 0.038 % crosstalk.

Calibration's logic not found in a clone with capitals in its path
   In CI runs on clean clones under ``/work/ciA`` and ``/work/ciB``, trims stopped using CPU at the
   start of their transient, and a stack trace showed both of ngspice's threads waiting in the
   Icarus shim (``run_vvp`` and ``cr_yield_to_sim``). In a third clone the trims instead failed
   with "mismatched XSPICE/co-simulator input counts: 9/0". The run logs held the cause:
   ``/work/cic/main/build/rtl/jonto_cal_cosim.vvp: Unable to open input file``. ngspice lowercases
   the path in ``sim_args``, so the calibration command, which gave the logic by its absolute path,
   found no logic wherever the project's path held a capital, and the shim then hung or saw no
   ports. The decks that signoff runs were not touched, because signoff links the logic into each
   run folder under a lowercase name. The calibration command now does the same, reports "Unable
   to open input file" as a failed run, and stops a run whose CPU count stands still over six polls
   5 s apart instead of waiting for the bench's time-out. From a clone under ``/work/ciC``, the
   trim of seed 14 at typical then gave 0.3285 mV, as it did from the project's own folder.

   The trim deck had also been changed to start from the operating point with a reset of 2.4 us.
   That saved nothing (268 s against 272 s for seed 18 at typical), because the clock edges cost
   most of the run, so the deck is back to the supply ramp and the full reset hold. It keeps the
   clock stop after ``done``, KLU and ``xtrtol=7``. For seeds 18 and 19 at typical, on the
   finger-by-finger pair, it gives 0.977 and 0.422 mV of threshold error against 0.978 and
   0.421 mV before the changes, in 140 s against 268 s each.
