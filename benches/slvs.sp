JONTO SLVS driver levels and timing

.param rterm=99
.csparam half={vdd/2}

xdut in ref outp outn vddo 0 slvs_driver

* supplies and reference
vddo vddo 0 {vdd}
vddd vddd 0 {vdd}
iref ref 0 20u

* tot inverter of the channel with its pin load
xtotp in gate vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xtotn in gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
ctot in 0 1p

* A 10 ns and a 200 ns pulse on tot, so the inverter input falls for each
vpulse drive 0 pwl(0 {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 60n {vdd} 61n 0 260n 0 261n {vdd})
rsource drive gate 50

* receiver
rload outp outn {rterm}
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(in) v(outp) v(outn) i(vddo)

* worst figures over both terminations
set vod_min = 1e9
set vod_max = -1e9
set vcm_min = 1e9
set vcm_max = -1e9
set edge = -1e9
set width_error = 0
set ripple = -1e9

foreach rterm 99 101
  alterparam rterm = $rterm
  reset
  tran 20p 300n

  * levels, signed so that outp above outn while in is high reads positive
  let vod = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
  meas tran low1 avg vod from=18n to=19n
  meas tran high1 avg vod from=28.5n to=29.5n
  meas tran low2 avg vod from=57n to=58n
  meas tran high2 avg vod from=257n to=258n
  meas tran low3 avg vod from=297n to=298n
  meas tran cm1 avg vcm from=18n to=19n
  meas tran cm2 avg vcm from=28.5n to=29.5n
  meas tran cm3 avg vcm from=57n to=58n
  meas tran cm4 avg vcm from=257n to=258n
  meas tran cm5 avg vcm from=297n to=298n
  let levels = vector(5)
  let levels[0] = -low1
  let levels[1] = high1
  let levels[2] = -low2
  let levels[3] = high2
  let levels[4] = -low3
  let commons = vector(5)
  let commons[0] = cm1
  let commons[1] = cm2
  let commons[2] = cm3
  let commons[3] = cm4
  let commons[4] = cm5
  let run_vod_min = 1e3*vecmin(levels)
  let run_vod_max = 1e3*vecmax(levels)
  let run_vcm_min = 1e3*vecmin(commons)
  let run_vcm_max = 1e3*vecmax(commons)

  * 20 to 80 % edges between the levels on either side
  let lo = low1 + 0.2*(high1 - low1)
  let hi = low1 + 0.8*(high1 - low1)
  meas tran rise1_lo when vod=$&lo rise=1
  meas tran rise1_hi when vod=$&hi rise=1
  let lo = low2 + 0.8*(high1 - low2)
  let hi = low2 + 0.2*(high1 - low2)
  meas tran fall1_hi when vod=$&lo fall=1
  meas tran fall1_lo when vod=$&hi fall=1
  let lo = low2 + 0.2*(high2 - low2)
  let hi = low2 + 0.8*(high2 - low2)
  meas tran rise2_lo when vod=$&lo rise=2
  meas tran rise2_hi when vod=$&hi rise=2
  let lo = low3 + 0.8*(high2 - low3)
  let hi = low3 + 0.2*(high2 - low3)
  meas tran fall2_hi when vod=$&lo fall=2
  meas tran fall2_lo when vod=$&hi fall=2
  let edges = vector(4)
  let edges[0] = rise1_hi - rise1_lo
  let edges[1] = fall1_lo - fall1_hi
  let edges[2] = rise2_hi - rise2_lo
  let edges[3] = fall2_lo - fall2_hi
  let run_edge = 1e9*vecmax(edges)

  * pulse widths at tot (vdd/2) and at the differential zero crossings
  meas tran tot_rise1 when v(in)=$&half rise=1
  meas tran tot_fall1 when v(in)=$&half fall=1
  meas tran tot_rise2 when v(in)=$&half rise=2
  meas tran tot_fall2 when v(in)=$&half fall=2
  meas tran out_rise1 when vod=0 rise=1
  meas tran out_fall1 when vod=0 fall=1
  meas tran out_rise2 when vod=0 rise=2
  meas tran out_fall2 when vod=0 fall=2
  let error1 = 1e9*((out_fall1 - out_rise1) - (tot_fall1 - tot_rise1))
  let error2 = 1e9*((out_fall2 - out_rise2) - (tot_fall2 - tot_rise2))
  let run_width_error = error1
  if abs(error2) > abs(error1)
    let run_width_error = error2
  end
  print error1 error2

  * vddo current over 2 ns around each edge against its level at rest
  let idd = -i(vddo)
  meas tran idd_rest avg idd from=40n to=58n
  let windows = vector(4)
  let start = tot_rise1 - 0.5n
  let stop = tot_rise1 + 1.5n
  meas tran idd_edge avg idd from=$&start to=$&stop
  let windows[0] = idd_edge
  let start = tot_fall1 - 0.5n
  let stop = tot_fall1 + 1.5n
  meas tran idd_edge avg idd from=$&start to=$&stop
  let windows[1] = idd_edge
  let start = tot_rise2 - 0.5n
  let stop = tot_rise2 + 1.5n
  meas tran idd_edge avg idd from=$&start to=$&stop
  let windows[2] = idd_edge
  let start = tot_fall2 - 0.5n
  let stop = tot_fall2 + 1.5n
  meas tran idd_edge avg idd from=$&start to=$&stop
  let windows[3] = idd_edge
  let run_ripple = 100*vecmax(abs(windows - idd_rest))/idd_rest
  let idd_ma = 1e3*idd_rest
  print run_vod_min run_vod_max run_vcm_min run_vcm_max run_edge run_width_error run_ripple idd_ma

  * keep the worst of both runs
  if run_vod_min < $vod_min
    set vod_min = "$&run_vod_min"
  end
  if run_vod_max > $vod_max
    set vod_max = "$&run_vod_max"
  end
  if run_vcm_min < $vcm_min
    set vcm_min = "$&run_vcm_min"
  end
  if run_vcm_max > $vcm_max
    set vcm_max = "$&run_vcm_max"
  end
  if run_edge > $edge
    set edge = "$&run_edge"
  end
  if abs(run_width_error) > abs($width_error)
    set width_error = "$&run_width_error"
  end
  if run_ripple > $ripple
    set ripple = "$&run_ripple"
  end
end

echo vod_min_mv = $vod_min
echo vod_max_mv = $vod_max
echo vcm_min_mv = $vcm_min
echo vcm_max_mv = $vcm_max
echo edge_ns = $edge
echo width_error_ns = $width_error
echo idd_ripple_pct = $ripple
.endc

.end
