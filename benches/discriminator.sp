JONTO discriminator trip, gain match, hysteresis and delay

* Supply and bias
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref vdd vdd vdd ib_disc vcm vdd 0 bias

* Differential input around the shaper common mode
* The three sources in series give the input: a DC sweep, an offset found by the sweep, and the
* transient ramp and steps, all relative to that offset.
vsweep s1 0 dc 0
voffset s2 s1 dc 0
vramp vd s2 dc 0 pwl(0 -15m 5u -15m 65u 15m 70u 15m 130u -15m 140u -15m
+ 140.001u -10m 150u -10m 150.001u 1m 155u 1m 155.001u 10m 160u 10m 160.001u -1m 166u -1m)
einp inp_s vcm vd 0 0.5
einn inn_s vcm vd 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* DAC outputs around the string centre, with the string resistance
vdac dd 0 dc 0
ecentre centre 0 vdd 0 0.3349
edacp dacp_s centre dd 0 0.5
edacn dacn_s centre dd 0 -0.5
rdacp dacp_s dacp 30k
rdacn dacn_s dacn 30k
cdacp dacp 0 10f
cdacn dacn 0 10f

* Hysteresis pins
vh0 h0 0 0
vh1 h1 0 0
rh0 h0 hyst0 2k
rh1 h1 hyst1 2k

* Discriminator on its own supply meter
xdisc inp inn dacp dacn hyst0 hyst1 tot cmp ib_disc vdd_disc 0 vdd_disc 0 discriminator
vmeter vdd vdd_disc 0
ctot tot 0 1p
ccmp cmp 0 5f

.control
save vd dd tot cmp vdd vmeter#branch

* Create the figures before the first analysis so that every plot sees them
let polarity = 0
let polarity_cmp = 0
let offset_mv = 0
let offset_cmp_mv = 0
let trip_high_mv = 0
let trip_low_mv = 0
let gain_error_pct = 0
let hysteresis_mv = vector(4)
let centre_mv = vector(4)
let delay_rise_ns = 0
let delay_fall_ns = 0
let tot_rise_ns = 0
let tot_fall_ns = 0
let idd_disc_ua = 0

* Trip with the DAC at zero, and polarity
echo sweeping the input with the DAC at zero
dc vsweep -20m 20m 10u
let level = v(tot) / v(vdd)
let level_cmp = v(cmp) / v(vdd)
meas dc trip_zero when level=0.5 cross=1
meas dc trip_zero_cmp when level_cmp=0.5 cross=1
let last = length(level) - 1
if level[0] < 0.1 & level[last] > 0.9
  let polarity[0] = 1
end
if level[0] > 0.9 & level[last] < 0.1
  let polarity[0] = -1
end
if level_cmp[0] < 0.1 & level_cmp[last] > 0.9
  let polarity_cmp[0] = 1
end
if level_cmp[0] > 0.9 & level_cmp[last] < 0.1
  let polarity_cmp[0] = -1
end
let offset_mv[0] = 1000 * trip_zero
let offset_cmp_mv[0] = 1000 * trip_zero_cmp
set offset_v = "$&trip_zero"

* Trip with the DAC at +40 and -40 mV
echo sweeping the input with the DAC at +40 mV
alter vdac dc = 40m
dc vsweep 20m 60m 10u
let level = v(tot) / v(vdd)
meas dc trip_high when level=0.5 cross=1
let trip_high_mv[0] = 1000 * trip_high
echo sweeping the input with the DAC at -40 mV
alter vdac dc = -40m
dc vsweep -60m -20m 10u
let level = v(tot) / v(vdd)
meas dc trip_low when level=0.5 cross=1
let trip_low_mv[0] = 1000 * trip_low
let gain_error_pct[0] = 100 * ((trip_high_mv - trip_low_mv) / 80 - 1)
alter vdac dc = 0

* Ramp up and down at each hysteresis code, steps at code 0
alter voffset dc = $offset_v
foreach code 0 1 2 3
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2)
  let pin0 = bit0 * v(vdd)[0]
  let pin1 = bit1 * v(vdd)[0]
  alter vh0 dc = $&pin0
  alter vh1 dc = $&pin1
  echo ramping the input at hysteresis code $code
  if $code = 0
    tran 2n 166u 0 20n
  else
    tran 2n 135u 0 20n
  end
  let level = v(tot) / v(vdd)
  let input = v(vd) - $offset_v
  meas tran up find input when level=0.5 rise=1
  meas tran down find input when level=0.5 fall=1
  let hysteresis_mv[$code] = 1000 * (up - down)
  let centre_mv[$code] = 1000 * ((up + down) / 2 + $offset_v)
  if $code = 0
    let rise_at = 150.0005u
    let fall_at = 160.0005u
    meas tran rise_edge when level=0.5 rise=2
    meas tran fall_edge when level=0.5 fall=2
    meas tran tot_rise_time trig level val=0.1 rise=2 targ level val=0.9 rise=2
    meas tran tot_fall_time trig level val=0.9 fall=2 targ level val=0.1 fall=2
    let delay_rise_ns[0] = 1e9 * (rise_edge - rise_at)
    let delay_fall_ns[0] = 1e9 * (fall_edge - fall_at)
    let tot_rise_ns[0] = 1e9 * tot_rise_time
    let tot_fall_ns[0] = 1e9 * tot_fall_time
    meas tran idd_disc avg i(vmeter) from=3u to=5u
    let idd_disc_ua[0] = 1e6 * idd_disc
  end
end
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let hysteresis0_mv = hysteresis_mv[0]
let hysteresis1_mv = hysteresis_mv[1]
let hysteresis2_mv = hysteresis_mv[2]
let hysteresis3_mv = hysteresis_mv[3]
let centre0_mv = centre_mv[0]
let centre1_mv = centre_mv[1]
let centre2_mv = centre_mv[2]
let centre3_mv = centre_mv[3]

* Figures
echo "polarity = $&polarity"
echo "polarity_cmp = $&polarity_cmp"
echo "offset_mv = $&offset_mv"
echo "offset_cmp_mv = $&offset_cmp_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "hysteresis0_mv = $&hysteresis0_mv"
echo "hysteresis1_mv = $&hysteresis1_mv"
echo "hysteresis2_mv = $&hysteresis2_mv"
echo "hysteresis3_mv = $&hysteresis3_mv"
echo "centre0_mv = $&centre0_mv"
echo "centre1_mv = $&centre1_mv"
echo "centre2_mv = $&centre2_mv"
echo "centre3_mv = $&centre3_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "tot_rise_ns = $&tot_rise_ns"
echo "tot_fall_ns = $&tot_fall_ns"
echo "idd_disc_ua = $&idd_disc_ua"
.endc

.end
