JONTO central bias mirror accuracy

* Bias cell under test
xbias iref ib0 ib1 ib2 ib3 ref0 ref1 ref2 ref3 vdd 0 quad_bias

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Channel bias diodes, copies of the channel's own
vch0 ib0 ch0 0
vch1 ib1 ch1 0
vch2 ib2 ch2 0
vch3 ib3 ch3 0
xch0 ch0 ch0 0 0 sg13_lv_nmos w=4u l=2u ng=2
xch1 ch1 ch1 0 0 sg13_lv_nmos w=4u l=2u ng=2
xch2 ch2 ch2 0 0 sg13_lv_nmos w=4u l=2u ng=2
xch3 ch3 ch3 0 0 sg13_lv_nmos w=4u l=2u ng=2

* Copies of the SLVS drivers' reference diodes
vdrv0 drv0 ref0 0
vdrv1 drv1 ref1 0
vdrv2 drv2 ref2 0
vdrv3 drv3 ref3 0
xdrv0 drv0 drv0 vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xdrv1 drv1 drv1 vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xdrv2 drv2 drv2 vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xdrv3 drv3 drv3 vdd vdd sg13_lv_pmos w=5u l=1u ng=1

.control
save vsup#branch vch0#branch vch1#branch vch2#branch vch3#branch vdrv0#branch vdrv1#branch vdrv2#branch vdrv3#branch
op

* Errors of the eight outputs against the reference
let error = vector(8)
let error[0] = 100 * (i(vch0) / 20u - 1)
let error[1] = 100 * (i(vch1) / 20u - 1)
let error[2] = 100 * (i(vch2) / 20u - 1)
let error[3] = 100 * (i(vch3) / 20u - 1)
let error[4] = 100 * (i(vdrv0) / 20u - 1)
let error[5] = 100 * (i(vdrv1) / 20u - 1)
let error[6] = 100 * (i(vdrv2) / 20u - 1)
let error[7] = 100 * (i(vdrv3) / 20u - 1)
print error

* Pick the largest by magnitude, keeping its sign
let worst = 0
let index = 0
while index < 8
  if abs(error[index]) > abs(worst)
    let worst = error[index]
  end
  let index = index + 1
end

let idd = -i(vsup) * 1e6
echo "mirror_error_pct = $&worst"
echo "idd_ua = $&idd"
.endc

.end
