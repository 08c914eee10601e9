* JONTO shaper chain

.subckt jonto_shaper sig dum outp outn hold vcm ib1 ib2 s2p s2n vdd vss

* hold inverter
XMHP holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMHN holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* hold switches
* NMOS only, because the summing nodes sit near 0.35 V where a PMOS is barely on.
* 20 um keeps the on-resistance under 1 % of R2 at slow_cold.
XMSA na holdb suma vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMSB nb holdb sumb vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1

* stage 1 pole-zero networks
* R1 20 kOhm sets the input current scale and the stage-1 gain R3/R1 = 2.4
XR1A sig na vss rppd w=1e-6 l=77.55e-6 m=1 b=0
XR1B dum nb vss rppd w=1e-6 l=77.55e-6 m=1 b=0
* R2 9.35 kOhm plus the switch gives R2 C1 = 8 ns
XR2A sig pa vss rppd w=1e-6 l=36.11e-6 m=1 b=0
XR2B dum pb vss rppd w=1e-6 l=36.11e-6 m=1 b=0
* C1 0.85 pF gives C1 (R1 + R2) = 25 ns, the preamplifier tail
XC1A pa na cap_cmim w=23.73e-6 l=23.73e-6 m=1
XC1B pb nb cap_cmim w=23.73e-6 l=23.73e-6 m=1

* stage 1 feedback
* R3 48 kOhm for the stage-1 gain
XR3A o1p suma vss rppd w=1e-6 l=186.5e-6 m=1 b=0
XR3B o1n sumb vss rppd w=1e-6 l=186.5e-6 m=1 b=0
* C3 0.167 pF gives R3 C3 = 8 ns
XC3A o1p suma cap_cmim w=10.51e-6 l=10.51e-6 m=1
XC3B o1n sumb cap_cmim w=10.51e-6 l=10.51e-6 m=1

* stage 1 amplifier
* The signal side (suma) goes to inn, so o1p falls when sig rises.
XA1 sumb suma o1p o1n vcm ib1 vdd vss shaper_amp

* stage 2 input
* C2 0.92 pF blocks DC, R4 8.68 kOhm gives R4 C2 = 8 ns (the bipolar zero)
* The stage-2 gain R5/R4 = 5.9 is set with R4, because R5 also sets the summing-node DC level.
XC2A o1p qa cap_cmim w=24.71e-6 l=24.71e-6 m=1
XC2B o1n qb cap_cmim w=24.71e-6 l=24.71e-6 m=1
XR4A qa s2p vss rppd w=1e-6 l=33.54e-6 m=1 b=0
XR4B qb s2n vss rppd w=1e-6 l=33.54e-6 m=1 b=0

* stage 2 feedback
* R5 51 kOhm sets the stage-2 gain and the summing-node DC level
XR5A outp s2p vss rppd w=1e-6 l=198.2e-6 m=1 b=0
XR5B outn s2n vss rppd w=1e-6 l=198.2e-6 m=1 b=0
* C5 0.157 pF gives R5 C5 = 8 ns
XC5A outp s2p cap_cmim w=10.20e-6 l=10.20e-6 m=1
XC5B outn s2n cap_cmim w=10.20e-6 l=10.20e-6 m=1

* stage 2 amplifier
XA2 s2n s2p outp outn vcm ib2 vdd vss shaper_amp

* wire loads
cw_suma suma vss 20f
cw_sumb sumb vss 20f
cw_s2p s2p vss 20f
cw_s2n s2n vss 20f
cw_o1p o1p vss 20f
cw_o1n o1n vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends jonto_shaper
