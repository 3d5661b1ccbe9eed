stack resistance: the p and n stacks of the bridge in turn, each gate 1.58 v beyond its source, 50 mv across
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bridge.sp
.param vdd=5.0 drive=1.58 across=0.05 pside=1

* p side: gt and the middle nets at vin less the drive, lx just below vin, the n stack off
* n side: gb and the middle nets at the drive, lx just above ground, pa off with gt at vin
* x1, x2, y1 and y2 float; the off stack's leakage into lx is some nanoamperes
vin vin 0 {vdd}
vmid mid 0 {pside ? vdd - drive : drive}
vgt gt 0 {pside ? vdd - drive : vdd}
vgb gb 0 {pside ? 0 : drive}
vlx lx 0 {pside ? vdd - across : across}
xdut vin mid mid 0 lx vin mid mid gt mid gb x1 x2 y1 y2 gmx bridge

.control
set num_threads=1
op
let p_stack_ohm = (v(vin) - v(lx)) / abs(i(vlx))
echo "p_stack_ohm = $&p_stack_ohm"
alterparam pside=0
reset
op
let n_stack_ohm = v(lx) / abs(i(vlx))
echo "n_stack_ohm = $&n_stack_ohm"
.endc
.end
