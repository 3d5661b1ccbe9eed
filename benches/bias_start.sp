bias cell start-up from bias_en
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.sp

.param vdd=5.0
.param ten=100n
.csparam halfswing={vdd/6}

* bottom-domain rail
vsup sup 0 {vdd/3}
rsup sup vm1 10
cvm1 vm1 0 20p

* bias_en through the sequencer's output impedance
ven en_src 0 pulse(0 {vdd/3} {ten} 200p 200p 10u 20u)
ren en_src bias_en 1k
cen bias_en 0 10f

* ea_en held high so that the outputs carry the reference copy from the start
vea ea_en 0 {vdd/3}

xbias vm1 0 bias_en ea_en ib_ea ib_cmp ib_ramp bias

* block input diodes as in the controller, with the ramp copy measured
xlea ib_ea ib_ea vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725
xlcmp ib_cmp ib_cmp vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vmeas ib_ramp ib_ramp_m 0
xlramp ib_ramp_m ib_ramp_m vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* gate loads of the mirrors fed by the diodes, estimated
cgea ib_ea 0 0.5p
cgcmp ib_cmp 0 0.1p
cgramp ib_ramp_m 0 0.1p

.save v(bias_en) i(vmeas) i(vsup)
.control
set num_threads=1
tran 0.1n 1u 0 1n
let iref = -i(vmeas)
let ifinal = iref[length(iref)-1]
let err = abs(iref - ifinal) - 0.1*ifinal
meas tran t_en when v(bias_en)=halfswing rise=1
meas tran t_set when err=0 fall=last
let start_ns = (t_set - t_en)*1e9
echo "start_ns = $&start_ns"
let iref_ua = ifinal*1e6
echo "iref_ua = $&iref_ua"
meas tran ioff avg i(vsup) from=10n to=90n
let ioff_na = -ioff*1e9
echo "off_current_na = $&ioff_na"
meas tran ion avg i(vsup) from=900n to=1u
let ion_ua = -ion*1e6
echo "on_current_ua = $&ion_ua"
.endc
.end
