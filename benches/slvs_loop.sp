JONTO SLVS replica loop gain

.param vz=0 iz=0

xdut in ref outp outn vddo 0 slvs_driver

* supplies, reference and a steady input
vddo vddo 0 {vdd}
iref ref 0 20u
vin in 0 {vdd}

* receiver
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p

* Copy of RG, the series resistor from vgl to the replica gate. Keep it equal to the cell's.
.subckt gate_resistor plus minus vss
xr plus minus vss rppd w=0.5e-6 l=5e-6 b=0 m=1
.ends

* The loop is broken at RG. The series source of the probe is emulated by a copy of RG driven at
* vgl plus the test voltage (x1) and one driven at vgl (x2), both ending at the replica gate. Their
* current difference is drawn from vgl and fed into the gate, so the operating point is untouched.
iz 0 xdut.vgl dc 0 ac {iz}
e1p p1 0 xdut.vgl 0 1
vz p1v p1 dc 0 ac {vz}
vm1p p1v p1m 0
e1m m1 0 xdut.vgr 0 1
vm1m m1 m1m 0
x1 p1m m1m 0 gate_resistor
e2p p2 0 xdut.vgl 0 1
vm2p p2 p2m 0
e2m m2 0 xdut.vgr 0 1
vm2m m2 m2m 0
x2 p2m m2m 0 gate_resistor
bp xdut.vgl 0 i = i(vm1p) - i(vm2p)
bm xdut.vgr 0 i = i(vm1m) - i(vm2m)

.control
set num_threads=1

* inject a voltage, then a current
alterparam vz=1
reset
ac dec 40 100 10g
alterparam vz=0
alterparam iz=1
reset
ac dec 40 100 10g

* combine the two injections (Middlebrook)
let tv = -ac1.v(xdut.vgl)/(ac1.v(xdut.vgl) + 1)
let ti = (1 - ac2.i(vm1p))/ac2.i(vm1p)
let tloop = (tv*ti - 1)/(tv + ti + 2)

* find crossover and margin
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tmag=1 fall=1
meas ac phase find tph when tmag=1 fall=1
meas ac t0 find tmag at=100

* Wrap the phase at crossover into (-180, 180] before taking the margin, because cph can start a turn off.
let pm = 180 + phase - 360*floor(phase/360 + 0.5)
let ugf_khz = ugf/1e3
let sign = 2*(real(tloop[0]) gt 0) - 1
let dc_gain_db = db(t0)

echo pm_deg = $&pm
echo loop_sign = $&sign
echo ugf_khz = $&ugf_khz
echo dc_loop_gain_db = $&dc_gain_db
.endc

.end
