# JONTO

JONTO is drift-tube readout IP for IHP SG13G2 at 1.2 V, designed at transistor level. One channel
takes 5 to 100 fC of negative charge from a 60 pF wire and gives a time-over-threshold pulse
(`tot`). A dummy preamplifier on an on-chip capacitor, with the same feedback factor as the
signal preamplifier, makes the chain pseudo-differential, so supply noise reaches the
discriminator as common mode. A SystemVerilog state machine trims the discriminator offset at
power-up by a successive-approximation search on a 6-bit string DAC before it raises `done`. The
four-channel macro `jonto_quad` places four such channels around one central bias, trims them in
parallel and gives each an SLVS output driver beside its CMOS `tot`. The preamplifier pair is
drawn in Magic, and every channel bench simulates its extracted layout. A real-number
SystemVerilog model of the channel, fitted at each corner from block simulations, carries the
records that are too long for CI, and the datasheet is `doc/datasheet.rst`.

```
 in0 ──► jonto_channel 0 ─ tot0 ─┬──────────────────────────► tot0 (CMOS, vddd)
          ▲ vss_pre0             └─► slvs_driver 0 ──────────► out_p0, out_n0 (SLVS-400)
 in1..in3 ──► channels 1 to 3, the same                            ▲ vddo, vsso
 iref ─► quad_bias ─► 20 uA into each channel's iref, a reference to each driver
 clk, rst_n, thr[3:0], hyst_pin[1:0] ─► jonto_quad_cal (four jonto_cal) ─► trim, search, hold, hyst
                                              ▲ cmp0..cmp3                  of each channel; done
```

One channel:

```
 wire 60 pF     preamp_pair (drawn)        jonto_shaper (SPICE)                    discriminator
 in ─────────► signal CSP ─ out_sig ─ pole-zero ─ hold ─ stage 1 ══ stage 2 ══► signal pair ─┐
               dummy CSP ── out_dum ─ pole-zero ─ hold ─ (FD, CMFB) (FD, CMFB)              ├─► tot, cmp
                (Cd = 16 x 1.3 pF)                                   trim_dac ══► DAC pair ──┘    ▲ hyst[1:0]
               a bias of its own for each CSP                          ▲ code[5:0], search       (on vddd)
 iref ─► bias ─► every block
 clk, rst_n, thr[3:0], hyst_pin[1:0] ─► jonto_cal (SystemVerilog) ─► code[5:0], search, hold, hyst[1:0], done
                                          ▲ cmp
```

![Layout of the preamplifier pair](doc/preamp_pair_layout.png)

## Results

Every figure below comes from the CI run of commit 3f66277 on a clean clone (`.ci/run`, eight
cores, empty HOME, 2026-12-24), at the four corners of the specification: typical (tt, 1.2 V,
27 C), slow_hot (ss, 1.14 V, 85 C), fast_cold (ff, 1.26 V, -20 C) and slow_cold (ss, 1.14 V,
-20 C), with the resistor and capacitor corners following the transistors. In the Source column,
"extracted pair" means transistors with the preamplifier pair from its extracted layout
(capacitance only, parallel fingers merged) and every other block from its schematic,
"schematic" a block bench without the pair, "model" the channel model fitted at that corner in
the same run, and "Icarus" and "OpenROAD" the logic's own tools. `signoff` marks the transistor
rows "on the schematic" because the other blocks are not drawn. The worst corner is named in
parentheses.

| Row | Source | Limit | Typical | Worst corner |
|---|---|---|---|---|
| Sensitivity at the shaper output (`pulse`) | extracted pair | 3 to 5 mV/fC | 3.88 mV/fC | 3.45 (slow_hot) and 4.22 mV/fC (fast_cold) |
| Peaking time (`pulse`) | extracted pair | at most 25 ns | 18.6 ns | 22.0 ns (slow_hot) |
| Linearity, 5 to 100 fC (`linearity`) | extracted pair | at most 3 % | 0.14 % | 0.80 % (slow_cold) |
| Third lobe of the 100 fC pulse (`linearity`) | extracted pair | at most 0.2 % | 0.036 % | 0.045 % (fast_cold) |
| Six charges, six ordered pulses (`linearity`) | extracted pair | 6 | 6 | typical only |
| DAC span (`dac`) | schematic | at least 80 mV | 87.9 mV | 83.5 mV (slow_hot) |
| DAC largest DNL and monotonic (`dac`) | schematic | at most 0.5 LSB, 1 | 1.0e-6 LSB, 1 | 1.0e-6 LSB (typical), 1 |
| Preamplifier phase margin (`preamp_loop`) | extracted pair | at least 55 deg | 93.4 deg | 93.4 deg (typical) |
| Dummy preamplifier phase margin (`preamp_loop`) | extracted pair | at least 55 deg | 94.8 deg | 93.9 deg (fast_cold) |
| Shaper differential phase margin (`shaper_loop`) | schematic | at least 55 deg | 76.3 deg | 74.0 deg (fast_cold) |
| Shaper CMFB phase margin (`shaper_loop`) | schematic | at least 55 deg | 64.6 deg | 61.8 deg (fast_cold) |
| Threshold error after calibration, two worst of 30 seeds (`calibration`) | extracted pair | at most 3 mV | 1.34 mV | 1.34 mV (typical) |
| Reset release to `done` (`channel`) | extracted pair | at most 4 us | 2.89 us | 2.89 us (every corner) |
| 5 fC and 100 fC after `done`, one pulse each (`channel`) | extracted pair | 2 | 2 | 2 (every corner) |
| Idle supply current (`channel`) | extracted pair | at most 5 mA | 4.14 mA | typical only |
| Supply rejection, vdd to discriminator input, 1 to 100 MHz (`supply`) | extracted pair | at most -6 dB | -26.1 dB | -9.5 dB (fast_cold) |
| Margin to thr = 3 under 10 mV of ripple (`supply`) | extracted pair | at least 0 mV | 7.9 mV | 5.4 mV (fast_cold) |
| False pulses under that ripple (`supply`) | extracted pair | 0 | 0 | 0 (every corner) |
| Dummy output against signal output at 100 fC (`coupling`) | extracted pair | at most 1 % | 0.33 % | 0.33 % (slow_hot) |
| 0.5, 1 and 2 pC, one pulse each (`overload`) | extracted pair | 3 | 3 | 3 (every corner) |
| 5 fC 1 us after each large charge (`overload`) | extracted pair | 3 | 3 | 3 (every corner) |
| Model sensitivity against the transistors (`model`) | model and extracted pair | at most 5 % | 2.05 % | 2.19 % (fast_cold) |
| Model sensitivity, own row (`model`) | model | 3 to 5 mV/fC | 3.80 mV/fC | 3.39 mV/fC (slow_hot) |
| Failed checks and cases of the logic testbenches (`logic`) | Icarus | 0, at least 64 | 0, 128 | no corner |
| Unknown outputs after reset (`logic`) | Icarus | 0 | 0 | no corner |
| Setup and hold slack of `jonto_cal` at slow and fast, 5 % derate (`flow`) | OpenROAD | at least 0 ns | 8.84 ns, 0.093 ns | no corner |
| Setup and hold slack of `jonto_quad_cal` (`flow`) | OpenROAD | at least 0 ns | 8.28 ns, 0.116 ns | no corner |
| Detailed-route violations of both (`flow`) | OpenROAD | 0 | 0, 0 | no corner |
| Four-channel macro, channels with one SLVS pulse for each own charge and none other, simultaneous hits on all four included (`quad`) | extracted pairs | 4 | 4 | 4 (every corner) |
| Macro reset release to `done` (`quad`) | extracted pairs | at most 4 us | 2.89 us | 2.89 us (every corner) |
| Crosstalk of 100 fC to the other discriminator inputs (`quad`) | extracted pairs | at most 1 % | 0.038 % | 0.067 % (slow_cold) |
| Pulses on the other channels after 2 pC on channel 1 (`quad`) | extracted pairs | 0 | 0 | 0 (every corner) |
| Macro supply current, `vdda` and `vddo` (`quad`, reported) | extracted pairs | none | 16.7 mA, 8.77 mA | typical only |
| SLVS differential output, both states, 99 and 101 Ohm (`slvs`) | schematic | 140 to 270 mV | 199 to 204 mV | 198.0 to 205.4 mV |
| SLVS common mode (`slvs`) | schematic | 150 to 250 mV | 199 to 216 mV | 198.7 to 218.6 mV |
| SLVS 20 to 80 % edge (`slvs`) | schematic | at most 1 ns | 0.36 ns | 0.43 ns (slow_cold) |
| SLVS pulse width against `tot`, 10 and 200 ns (`slvs`) | schematic | within 0.5 ns | -0.018 ns | -0.025 ns (fast_cold) |
| Replica loop phase margin (`slvs_loop`) | schematic | at least 55 deg | 86.5 deg | 83.9 deg (fast_cold) |
| Central bias mirror error, eight outputs (`quad_bias`) | schematic | within 2 % | 0.37 % | 0.78 % (fast_cold) |
| Pre-trim offset, 30 seeds (`offset`, reported) | extracted pair | none | 9.54 mV largest | typical only |
| Input noise, estimated from .noise (`noise`, stretch) | extracted pair | at most 0.6 fC | 1.04 fC | 1.14 fC (slow_hot), missed |
| Time walk, 5 to 100 fC (`linearity`, stretch) | extracted pair | at most 8 ns | 8.32 ns | 9.89 ns (slow_hot), missed |

That run ended `SIGNOFF PASS` for `jonto` and for `preamp_pair`. Every row holds at every corner,
including `overload_single_pulse`, which filters on the preamplifiers' cascode and level-shift gate
bias met (the Design failures page gives the source of the third lobe and the fix). The four planted faults were caught: `stage1_resistor_decimal` by `sensitivity`,
`stage2_feedback_cap_copied` by `model_sensitivity`, `code_saturation_off_by_one` by
`logic_failures` and `replica_mirror_two_units` by `slvs_vcm_max`. The macro's own rows and the
driver and bias rows are the project's own. The macro's figures come from its four channels with
their extracted pairs, the central bias, the four drivers and the logic, with every supply and
ground pin through 1 nH and 0.2 Ohm.

`make records` of commit 637a17d gave the model's linearity from 5 to 100 fC in 1 fC steps
(0.25 % at typical, 1.59 % at slow_cold) and its time walk at a 2 fC-equivalent threshold
(8.20 ns at typical, 9.70 ns at slow_hot). The records were not run again after the stage-2 gain
change.

### The drawn preamplifier pair

`layout/preamp_pair.tcl` draws the pair from the kit's device generators. The input devices,
cascodes and PMOS sources of the two amplifiers are split in halves and placed in common
centroid, with dummy fingers at the ends of the input row. Each row's tracks sit on mirrored
levels with supply shields between them, and the inputs run outermost beside a grounded shield.
RF, CF and Cd sit beside their amplifier. `signoff run signoff/preamp_pair.toml` in the CI run
of commit 3f66277 passed: zero DRC errors in the kit's deck, LVS match against `xschem/preamp_pair.sch`,
capacitance extraction, `preamp_loop` at the four corners on the extracted pair (worst margin
93.4 deg at typical), and the planted layout fault `input_gate_on_dummy` caught by LVS. The
cell is 469.6 x 430.8 um (202,311 um2). The cascode and level-shift gates of each amplifier take
their bias through a 51.5 kOhm rppd (RCF, RLF) beside RB.

The crossings of the specification's ranges that the four corners leave out are run outside CI
with `make crossings`. Their figures are on the Crossing runs page in `doc/`.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 with its OSDI models,
Icarus Verilog 13, Magic, Netgen, KLayout, Yosys with its built-in slang front end,
OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`, Python 3 with pytest and
numpy (matplotlib only for the datasheet plots), and `signoff`, the project's sign-off command.
`signoff` is a tool that the project needs and does not contain. It runs every bench at the
corners of the specification and judges each figure. Its last line is the verdict, and only
`SIGNOFF PASS` means that the channel is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Run the main job (netlists, logic, model, the layout of the pair and both sign-off runs) with:

```
make all && signoff run signoff/preamp_pair.toml && signoff run signoff/jonto.toml
```

Run the tests of the project's own measurement, fit and model code with:

```
make test
```

`.ci/run` does both from a clean build, prints `signoff/pending` and ends with the wall time and
the CPU time of everything it ran. Its run on a clean clone of commit 3f66277, on eight cores with
an empty HOME, took 863 s of wall time and 78.0 CPU minutes, with `SIGNOFF PASS` for `jonto` and
for `preamp_pair`.
Two longer jobs stay outside CI: `make records`
fits the model at each corner and runs its linearity and walk records, and `make datasheet-plots`
draws the datasheet's plots from those records and the last `signoff run signoff/jonto.toml`
(`make slvs-plot` draws the macro's SLVS outputs alone).

### CI time

A whole `.ci/run` must fit in 120 CPU minutes and 30 minutes of wall time on eight cores, so that
CI ends within its time on a two-core machine. The CI run of commit 3f66277 on a clean clone printed
a wall time of 863 s and 78.0 CPU minutes (user 77.2, system 0.9), against 160.2 CPU minutes and
2269 s for commit 8b76f63 and 238.6 CPU minutes for commit 624819e. The minutes of each bench
below are the wall time of its run folders in that run, under full load, from the first to the
last file that the run wrote (the link to the logic's co-simulation image reads as the time of
its build and is left out). That is close to their CPU time because each ran on one core, except that the second
calibration sample of a corner waits on the first one's offset scan.

| Bench | Minutes, four corners |
|---|---|
| `quad` | 31.6: 7.1 at typical, 8.3 at slow_hot, 7.7 at fast_cold, 8.5 at slow_cold |
| `calibration` | 15.6, of which the scans took 4.4 and the eight trims 6.9; the rest is the second samples waiting on the scans |
| `channel`, `linearity` | 4.2, 4.1 |
| `model`, `flow`, `offset`, `overload`, `logic` | 2.7, 2.5, 2.2, 2.0, 1.8 |
| `supply`, `pulse`, `dac`, `coupling`, `noise`, `discriminator` | 1.5, 1.4, 1.2, 1.1, 1.0, 0.9 |
| the rest | 1.8 |
| sum | 75.6 |
| faults | 112 s of wall time for four faults |

These cuts came with the same figures at the corner where each was compared (the Design failures
page, section CI time):

- Every bench simulates the drawn pair from `build/merged/preamp_pair.spice`. `make` extracts the
  pair with Magic on every build (`signoff extract`) and `tools/merge_fingers.py` gives the fingers
  that share all four terminals, model and size as one instance with `m` equal to their count,
  which keeps each finger's junction terms and the mismatch statistics. Magic's 938 fingers
  become 99 instances. `ng` is not used, because the kit's MOS wrapper scales fringe and junction
  terms with it.
- The calibration and model commands run one ngspice at a time, since signoff already fills the
  cores with benches. The offset scan gives seeds 2 to 30 the operating point of seed 1 as a
  nodeset, and the trim deck starts from the operating point with the supply up, waits 0.5 us in
  hold and runs its clock from one cycle before the release to one after `done`. The offsets of
  all 30 seeds, the chosen seeds and the threshold errors were the same to the printed digits at
  typical and slow_hot.
- The trim, channel and macro decks stop their clock after `done`, and the decks with logic use
  KLU with the simulator's usual step tolerance (`xtrtol=7`). The model bench takes the DAC's step
  from three operating points, and the DAC and model decks skip the direct Newton try.
- The flow runs each design as one make call on one thread up to the final report.
- The macro's supplies are decoupled on chip, which stopped the pins' ringing after each edge.
- The macro deck starts from its operating point with the supplies up, holds its reset for 0.5 us
  and runs its clock from one cycle before the release to one after `done`, with 10 GOhm from
  every node to ground (`rshunt`), which the deck needs to run at all (the Design failures page,
  section CI time). Against the deck with the supply ramp and the full reset hold at typical it
  gave the same `hits` (4) and `done_us` (2.894), `crosstalk_pct` 0.03754 against 0.03762 and
  `idd_a_ma` 16.67 against 16.64. In the CI run above each of its decks took 7 to 8.5 minutes.
  The README of commit 8b76f63 gave 61.8 minutes for its three decks that ended, but that count
  started at the link to the co-simulation image, whose time is that of the build, so it also
  held each deck's wait to start.
- The two calibration samples of a corner share one offset scan: the first writes the 30 offsets
  to a file beside the run folders and the second reads them. At typical the samples trimmed the
  same seeds, 14 and 17, with the same largest threshold error, 1.338 mV.

The merged netlist against Magic's finger-by-finger one, each with
`signoff sim signoff/jonto.toml BENCH --corner typical -j 1` (the finger-by-finger side from a copy
of the configuration without the `extracted` key), before the stage-2 gain change:

| Figure | Finger by finger | Merged | CPU, finger by finger | CPU, merged |
|---|---|---|---|---|
| `pulse.sensitivity_mv_fc` | 3.5527 | 3.5527 | 16.8 s | 7.8 s |
| `preamp_loop.pm_deg`, `dummy_pm_deg` | 92.154, 93.427 deg | 92.154, 93.427 deg | 38.9 s | 18.7 s |
| `supply.supply_rejection_db`, `ripple_margin_mv` | -26.897 dB, 7.9201 mV | -26.897 dB, 7.9203 mV | 69.4 s | 29.0 s |

The CPU times were taken beside other runs on the same machine, so they compare roughly.
`signoff run signoff/preamp_pair.toml` matches the merged netlist against the schematic (LVS) and
against Magic's capacitance, and passed.

Note that signoff starts the benches in the order of the rows that need them, with the locked rows
first, so the `quad` decks start after the channel's locked benches although `quad` is listed
first among the benches. `quad_function` is the last locked row.

### Channel model, logic and flow

`model/jonto_model.sv` is a real-number model of the channel for Icarus. The `model` bench fits
it at each corner from block decks on the same channel netlist (the transfer function of each
block in place, the DAC, the discriminator's trip points and delay) and from a 20 fC and a
100 fC transistor pulse, and prints the model's sensitivity error against the transistors. The
`logic` bench runs `jonto_cal` around the model in Icarus, one case or more for every trim code,
and a reset test that fails on any unknown output. `flow/run.sh` takes `jonto_cal`, and then the
four-channel `jonto_quad_cal`, through Yosys and the stock OpenROAD-flow-scripts flow for
ihp-sg13g2 on sg13g2_stdcell, times each at the slow and fast corners with a 5 % derate, and reads
the slack and the router's violation count from the flow's own reports
(`flow/read_reports.py`). The flow stops at the final report and writes no GDS. The stock flow's `make lvs` fails as installed, so it is left out, and
the routed logic has no LVS. The flow times `rst_n` as an input from the clock's domain, because
the logic does not synchronise its release.

## Four-channel macro

`spice/jonto_quad.spice` places four channels, each with its own drawn preamplifier pair, around
the central bias `quad_bias`, which sources 20 uA into each channel's `iref` and sinks 20 uA from
each driver's reference diode through cascoded mirrors. Each reference line ends on a 2 pF
capacitor at the channel. `jonto_quad_cal` runs four `jonto_cal` searches on one clock and raises
`done` once all four have ended, so `done` comes at the same 58 cycles as for one channel. Each
channel's `tot` drives its CMOS pin and an `slvs_driver`: a 2 mA PMOS source mirrored from the
driver's reference, an H-bridge of four NMOS switches with overlapping gate drive so the source
never stops, and a replica of the low switch whose amplifier holds the low pin at vddo/12
(100 mV at 1.2 V) at every corner. Every preamplifier pair returns to its own ground pin
`vss_pre0` to `vss_pre3`, the discriminators' output inverters sit on `vddd` and `vssd`, and the
drivers on `vddo` and `vsso`, so a channel in overload does not move the other wires' reference.

| Port | Direction | Description |
|---|---|---|
| `in0` to `in3` | input | four wires, 60 pF each, returning to the detector's ground |
| `iref` | input | 20 uA reference current, sunk into the chip |
| `clk`, `rst_n` | input | as for the channel, shared by the four channels |
| `thr[3:0]`, `hyst_pin[1:0]` | input | shared by the four channels; the channel's `thr[3:0]` row gives the lowest usable threshold |
| `tot0` to `tot3` | output | CMOS time-over-threshold pulses on `vddd`, 1 pF each |
| `out_p0` to `out_p3`, `out_n0` to `out_n3` | output | SLVS-400, `out_p` above `out_n` while `tot` is high, into 100 Ohm at the receiver and 2 pF a pin |
| `done` | output | high once all four trims are loaded |
| `vdda`, `vss` | supply | channels and central bias, 1.14 to 1.26 V |
| `vss_pre0` to `vss_pre3` | supply | ground of each preamplifier pair |
| `vddd`, `vssd` | supply | discriminator output inverters and the logic's levels |
| `vddo`, `vsso` | supply | SLVS drivers |

## Ports of the channel

| Port | Direction | Description |
|---|---|---|
| `in` | input | wire, 60 pF to ground off chip, negative charge |
| `iref` | input | 20 uA reference current, sunk into the chip |
| `clk` | input | 20 MHz clock |
| `rst_n` | input | asynchronous reset, active low, held at least 3 RF (60 pF + CF) = 4.6 us after the supply settles |
| `thr[3:0]` | input | threshold above the trimmed offset, in DAC codes of 2 VDD/860 (2.79 mV at 1.2 V). The input noise, and not only the trimmed offset, sets the lowest usable threshold: the noise row's 1.04 fC rms at 3.88 mV/fC (extracted pair, typical, CI run of commit 3f66277) is about 4.0 mV rms at the discriminator input, so `thr` = 3 (8.4 mV) lies about two noise sigmas above the baseline and the channel fires on its own noise there. The transient benches are noiseless and do not show these pulses. |
| `hyst_pin[1:0]` | input | hysteresis setting, applied once `done` is high |
| `tot` | output | time-over-threshold pulse |
| `done` | output | high once the trim code is loaded |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `vss_pre` | supply | ground of the preamplifier pair alone, returned to the detector's ground on its own pin |
| `vddd`, `vssd` | supply | supply of the discriminator's output inverters (`tot`, `cmp`), at the level of `vdd` |

## Calibration

While `rst_n` is low the logic holds the shaper inputs open (`hold`), sets the DAC to mid-code with
`search` high, so that the DAC reads zero, and keeps the hysteresis at zero. After release it
waits 16 cycles, then decides one trim bit every 5 cycles from the synchronised comparator
output, most significant bit first. It then closes the hold switches, loads trim + `thr`
(saturated at 63), waits 12 cycles for the shaper to recover and raises `done`, 58 cycles
(2.9 us) after the release. `search` moves the DAC's second tap one segment up, so the search
rounds to the nearest code instead of truncating. `tot` toggles during power-up and the search,
so count its pulses only while `done` is high.

The `calibration` command runs the `offset` deck for seeds 1 to 30 at its corner, then trims the
worst (sample 1) or the second worst (sample 2) seed on the same channel netlist with `thr` = 15.
The trim deck measures its own pre-trim offset during reset, so you can check that both decks
draw the same chip for a seed. In the calibration runs above, at typical, seed 5 gave 10.367 mV
in the offset deck and 10.176 mV in the trim deck, and seed 14 gave 9.552 mV and 9.766 mV. The
largest difference between the two decks at any corner was 0.215 mV, against 0.36 to 1.78 mV
between the two worst seeds. The offset deck finds the flip in 4 nA steps of the injected
current, so its offsets come in steps of about 0.45 mV. The worst seeds were 18 and 19 before the
pair was simulated with its fingers merged. A merged instance draws its mismatch once, with the
sigma that its count of fingers gives, so the statistics are kept but each seed draws another
chip.

## Project layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `preamp_pair`, `shaper_amp`, `discriminator`, `trim_dac`, `bias`, and the macro's `quad_bias` and `slvs_driver` |
| `layout/` | the Magic script that draws `preamp_pair`, and the KLayout step that adds the resistor marker |
| `spice/` | the hand-written chain (`jonto_shaper.spice`, `jonto_channel.spice`), the macro (`jonto_quad.spice`) and the logic wrappers for d_cosim |
| `rtl/` | calibration logic `jonto_cal.sv`, the macro's `jonto_quad_cal.sv`, and their d_cosim top levels |
| `model/` | the real-number channel model |
| `tb/` | the logic testbenches of one and four channels, their reset tests, their shared checks and the model's pulse testbench |
| `flow/` | the OpenROAD flow of the calibration logic: configuration, constraints and the script |
| `benches/` | ngspice testbenches, their post-processing scripts and the `calibration`, `model` and `logic` commands |
| `tools/` | waveform measurements and model fits shared by the scripts, the finger merge of the extracted pair, the model records and the plot scripts |
| `signoff/` | sign-off configurations of the channel and of the drawn pair, the locked limits and `pending` |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `doc/` | datasheet, design review, design failures, crossing runs, plots and the layout picture |
| `tests/` | tests of the measurement, fit and model code, `cases/` and `faults/` |

## Open items

`signoff/pending` lists every row that is not met yet, with its figure and reason, and every part
that is not built yet. The two stretch rows, `input_noise` and `time_walk`, are printed by every
run and gate nothing. The clamp in both preamplifiers, the 5 and 10 pC overload row and the
dead-time mode are not built yet. The macro's driver and central bias
are schematics, and the macro has no layout of its own yet.
