alswap-cdc trim bits alone with vaon below vdd

.include build/netlist/cdc_trim.spice

* solver shunts of 1 pS would add picoamps at every junction, so they are lowered
.option gmin=1e-15

* separate mirror units, sixteen to a cell
.subckt units16 d g s
x0 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x1 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x2 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x3 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x4 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x5 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x6 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x7 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x8 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x9 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x10 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x11 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x12 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x13 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x14 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
x15 d g s s sky130_fd_pr__pfet_01v8_lvt L=10 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
.ends units16

* supply and bias line
vvdd vdd 0 {vdd}
ibias vpb 0 20n

* diode of separate units, as the mirror
xdiode0 vpb vpb vdd units16
xdiode1 vpb vpb vdd units16
xdiode2 vpb vpb vdd units16
xdiode3 vpb vpb vdd units16
xdiode4 vpb vpb vdd units16
xdiode5 vpb vpb vdd units16
xdiode6 vpb vpb vdd units16
xdiode7 vpb vpb vdd units16
xdiode8 vpb vpb vdd units16
xdiode9 vpb vpb vdd units16

* oscillator b stand-in: 144-unit mirror and cascode into the ramp level
vmirror mirror isum 0
xmirror0 mirror vpb vdd units16
xmirror1 mirror vpb vdd units16
xmirror2 mirror vpb vdd units16
xmirror3 mirror vpb vdd units16
xmirror4 mirror vpb vdd units16
xmirror5 mirror vpb vdd units16
xmirror6 mirror vpb vdd units16
xmirror7 mirror vpb vdd units16
xmirror8 mirror vpb vdd units16
vcas vcas 0 {vdd/4}
xcascode drain vcas isum isum sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
