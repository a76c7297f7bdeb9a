* Plan filter against the adopted one: the gate RC counted as part of C2
.param r1=12k c1=54p c2=1.2p
iin 0 vctrl dc 0 ac 1
r1 vctrl vc1 {r1}
c1 vc1 0 {c1}
c2 vctrl 0 {c2}
* regulator gate network of the plan, 1 k and 5 pF
rg vctrl gate 1k
cg gate 0 5p
.control
ac dec 200 10k 100meg
let z = vctrl
let zhf = 1/(2*pi*frequency*(1.2e-12 + 5e-12))
meas ac pole_plan when phase(z)=-45 from=1meg
let ph = 180*phase(z)/pi
* phase of the filter impedance at 1.2 MHz (where the plan's loop crosses over)
meas ac phase_plan_1p2meg find ph at=1.2meg
meas ac phase_plan_1p5meg find ph at=1.5meg
alterparam r1=3.78k
alterparam c1=170p
alterparam c2=1e-18
reset
ac dec 200 10k 100meg
let ph2 = 180*phase(vctrl)/pi
meas ac phase_new_1p5meg find ph2 at=1.5meg
.endc
.end
