JONTO trim DAC at four codes and over every code

* Supply and bias
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref vdd vdd vdd ib_disc vcm vdd 0 bias

* Code and search pins through the pad resistance
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbs bs 0 0
et0 d0 0 b0 0 {vdd}
et1 d1 0 b1 0 {vdd}
et2 d2 0 b2 0 {vdd}
et3 d3 0 b3 0 {vdd}
et4 d4 0 b4 0 {vdd}
et5 d5 0 b5 0 {vdd}
ets ds 0 bs 0 {vdd}
rt0 d0 t0 2k
rt1 d1 t1 2k
rt2 d2 t2 2k
rt3 d3 t3 2k
rt4 d4 t4 2k
rt5 d5 t5 2k
rts ds search 2k

* DAC loaded by the discriminator, chain input at rest
xdac t0 t1 t2 t3 t4 t5 search dacp dacn vdd 0 trim_dac
xdisc vcm vcm dacp dacn 0 0 tot cmp ib_disc vdd 0 vdd 0 discriminator
cdacp dacp 0 10f
cdacn dacn 0 10f
ctot tot 0 1p

.control
* Every operating point starts from scratch, and direct Newton never reached it in the runs
* tried. Skipping the direct try leaves gmin stepping alone and halves the deck's time.
option noopiter
save dacp dacn vcm vdd

* Solve codes 0, 31, 32 and 63 with search low and high
let dac = vector(8)
let centre = vector(8)
let slot = 0
foreach code 0 31 32 63
  let value = $code
  let bit = value - 2 * floor(value / 2)
  alter vb0 dc = $&bit
  let bit = floor(value / 2) - 2 * floor(value / 4)
  alter vb1 dc = $&bit
  let bit = floor(value / 4) - 2 * floor(value / 8)
  alter vb2 dc = $&bit
  let bit = floor(value / 8) - 2 * floor(value / 16)
  alter vb3 dc = $&bit
  let bit = floor(value / 16) - 2 * floor(value / 32)
  alter vb4 dc = $&bit
  let bit = floor(value / 32)
  alter vb5 dc = $&bit
  foreach level 0 1
    alter vbs dc = $level
    op
    let dac[slot] = v(dacp) - v(dacn)
    let centre[slot] = (v(dacp) + v(dacn)) / 2
    let dac_mv = 1000 * dac[slot]
    echo code $code search $level dac_mv $&dac_mv
    let slot = slot + 1
  end
end
let vcm_v = v(vcm)
let vdd_v = v(vdd)

* Figures, even slots with search low
let span_mv = 1000 * min(abs(dac[0]), abs(dac[6]))
let step_mv = 1000 * (dac[4] - dac[2])
let search_shift_mv = 1000 * (dac[5] - dac[4])
let zero_mv = 1000 * dac[5]
let full_low_mv = 1000 * dac[0]
let full_high_mv = 1000 * dac[6]
let centre_ratio = centre[5] / vdd_v
let vcm_ratio = vcm_v / vdd_v
print full_low_mv full_high_mv
print span_mv step_mv search_shift_mv zero_mv
print centre_ratio vcm_ratio

* Solve every code with search low for the transfer curve
* Keep the results in the constant plot, because every op opens a new plot that would hide them.
setplot const
let transfer = vector(64)
let number = 0
alter vbs dc = 0
while number < 64
  let bit = number - 2 * floor(number / 2)
  alter vb0 dc = $&bit
  let bit = floor(number / 2) - 2 * floor(number / 4)
  alter vb1 dc = $&bit
  let bit = floor(number / 4) - 2 * floor(number / 8)
  alter vb2 dc = $&bit
  let bit = floor(number / 8) - 2 * floor(number / 16)
  alter vb3 dc = $&bit
  let bit = floor(number / 16) - 2 * floor(number / 32)
  alter vb4 dc = $&bit
  let bit = floor(number / 32)
  alter vb5 dc = $&bit
  op
  let transfer[number] = 1000 * (v(dacp) - v(dacn))
  let number = number + 1
end

* Differential nonlinearity against the average step from code 0 to 63
let lsb_mv = (transfer[63] - transfer[0]) / 63
let steps = transfer[1,63] - transfer[0,62]
let dnl = steps / lsb_mv - 1
let dnl_max_lsb = vecmax(abs(dnl))
let monotonic = 0
if vecmin(steps) > 0
  let monotonic = 1
end
print lsb_mv dnl_max_lsb monotonic

* Write code and output in mV
setplot new
let code = vector(64)
let dac_mv = transfer
set wr_singlescale
set wr_vecnames
wrdata dac.dat dac_mv
.endc

.end
