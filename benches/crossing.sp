alswap-cdc trim bits alone with vaon below vdd

.include build/netlist/cdc_trim.spice

* solver shunts of 1 pS would add picoamps at every junction, so they are lowered
.option gmin=1e-15

* supply and bias line
vvdd vdd 0 {vdd}
ibias vpb 0 20n

* the bias diode's geometry: four devices of 40 units
xdiode vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 mult=4 m=4

* oscillator b stand-in: its four mirror devices and cascode into the ramp level
vmirror mirror isum 0
xmirror0 mirror vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=32.4 nf=1 ad=9.396 as=9.396 pd=65.38 ps=65.38
xmirror1 mirror vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=32.4 nf=1 ad=9.396 as=9.396 pd=65.38 ps=65.38
xmirror2 mirror vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=32.4 nf=1 ad=9.396 as=9.396 pd=65.38 ps=65.38
xmirror3 mirror vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=32.4 nf=1 ad=9.396 as=9.396 pd=65.38 ps=65.38
vcas vcas 0 {vdd/4}
xcascode drain vcas isum vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
vramp drain 0 0.3

* trim under test
vtrim trim isum 0
xtrim vdd 0 vpb trim t0 t1 t2 t3 t4 cdc_trim

* bit drive at 1.6 V, not {vaon}: the appended corner line fixes vaon at 1.95 V at ff_hot,
* and this case needs the always-on level 0.2 V below vdd
vbit0 bit0 0 0
rbit0 bit0 t0 1k
vbit1 bit1 0 0
rbit1 bit1 t1 1k
vbit2 bit2 0 0
rbit2 bit2 t2 1k
vbit3 bit3 0 0
rbit3 bit3 t3 1k
vbit4 bit4 0 0
rbit4 bit4 t4 1k

.control
set num_threads=1

* all bits low
op
let unit_pa = i(vmirror)/144*1e12
let leak_pa = i(vtrim)*1e12

* bit 0 alone
alter vbit0 dc=1.6
op
let step = (i(vtrim)*1e12 - op1.leak_pa)/op1.unit_pa
alter vbit0 dc=0

* bit 1 alone
alter vbit1 dc=1.6
op
let step = (i(vtrim)*1e12 - op1.leak_pa)/op1.unit_pa
alter vbit1 dc=0

* bit 2 alone
alter vbit2 dc=1.6
op
let step = (i(vtrim)*1e12 - op1.leak_pa)/op1.unit_pa
alter vbit2 dc=0

* bit 3 alone
alter vbit3 dc=1.6
op
let step = (i(vtrim)*1e12 - op1.leak_pa)/op1.unit_pa
alter vbit3 dc=0

* bit 4 alone
alter vbit4 dc=1.6
op
let step = (i(vtrim)*1e12 - op1.leak_pa)/op1.unit_pa
alter vbit4 dc=0

* gather into the last plot
let unit_pa = op1.unit_pa
let leak_pa = op1.leak_pa
let step_t0 = op2.step
let step_t1 = op3.step
let step_t2 = op4.step
let step_t3 = op5.step
let step_t4 = op6.step
print unit_pa leak_pa step_t0 step_t1 step_t2 step_t3 step_t4
.endc
.end
