p stack device: leakage, on-resistance, gate charge and edge gate-source of the standard and high-threshold pfets
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
* leakage at ff and 85 c; on-resistance and gate charge at tt and 27 c or ss and -40 c, here and in the temperature
.temp 85

* one 250 um unit of each: pfet_01v8 at 0.15 and 0.18 um, pfet_01v8_hvt at 0.15 um
.param l_short=0.15 l_long=0.18

* off: gate at source, 1.75 v across
voff off 0 1.75
xoff_std 0 off off off sky130_fd_pr__pfet_01v8 w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
voff_long off_long 0 1.75
xoff_long 0 off_long off_long off_long sky130_fd_pr__pfet_01v8 w=250 l={l_long} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
voff_hvt off_hvt 0 1.75
xoff_hvt 0 off_hvt off_hvt off_hvt sky130_fd_pr__pfet_01v8_hvt w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116

* on: 1.58 v of drive, 50 mv across
von_s on_s 0 1.58
von_d1 on_d1 0 1.53
von_d2 on_d2 0 1.53
von_d3 on_d3 0 1.53
xon_std on_d1 0 on_s on_s sky130_fd_pr__pfet_01v8 w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
xon_long on_d2 0 on_s on_s sky130_fd_pr__pfet_01v8 w=250 l={l_long} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
xon_hvt on_d3 0 on_s on_s sky130_fd_pr__pfet_01v8_hvt w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116

* gate charge: gate ramped from the source to 1.58 v below it in 1 ns, drain at the source
vq_s q_s 0 1.58
vq1 q1 0 pwl(0 1.58 1n 0)
vq2 q2 0 pwl(0 1.58 1n 0)
vq3 q3 0 pwl(0 1.58 1n 0)
xq_std q_s q1 q_s q_s sky130_fd_pr__pfet_01v8 w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
xq_long q_s q2 q_s q_s sky130_fd_pr__pfet_01v8 w=250 l={l_long} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
xq_hvt q_s q3 q_s q_s sky130_fd_pr__pfet_01v8_hvt w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116

* edge: source at 1.8 v, drain 1 v below, gate swept down
ve_s e_s 0 1.8
ve_g e_g 0 1.8
ve_d1 e_d1 0 0.8
ve_d2 e_d2 0 0.8
ve_d3 e_d3 0 0.8
xe_std e_d1 e_g e_s e_s sky130_fd_pr__pfet_01v8 w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
xe_long e_d2 e_g e_s e_s sky130_fd_pr__pfet_01v8 w=250 l={l_long} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116
xe_hvt e_d3 e_g e_s e_s sky130_fd_pr__pfet_01v8_hvt w=250 l={l_short} nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116

.control
set num_threads=1
op
* per mm of width: four units
let leak_std_ua_per_mm = 4e6 * abs(i(voff))
let leak_long_ua_per_mm = 4e6 * abs(i(voff_long))
let leak_hvt_ua_per_mm = 4e6 * abs(i(voff_hvt))
let ron_std_ohm_mm = 0.05 / abs(i(von_d1)) / 4
let ron_long_ohm_mm = 0.05 / abs(i(von_d2)) / 4
let ron_hvt_ohm_mm = 0.05 / abs(i(von_d3)) / 4
echo "leak_std_ua_per_mm = $&leak_std_ua_per_mm"
echo "leak_long_ua_per_mm = $&leak_long_ua_per_mm"
echo "leak_hvt_ua_per_mm = $&leak_hvt_ua_per_mm"
echo "ron_std_ohm_mm = $&ron_std_ohm_mm"
echo "ron_long_ohm_mm = $&ron_long_ohm_mm"
echo "ron_hvt_ohm_mm = $&ron_hvt_ohm_mm"

tran 10p 1.2n
meas tran gate_charge_std_c integ i(vq1) from=0 to=1.2n
meas tran gate_charge_long_c integ i(vq2) from=0 to=1.2n
meas tran gate_charge_hvt_c integ i(vq3) from=0 to=1.2n

* gate-source at 10, 100 and 150 ma for pc's width at equal on-resistance: 32 units of the standard device, 38 of the others
dc ve_g 1.8 0 -0.005
let vgs = 1.8 - v(e_g)
meas dc gate_source_std_10ma_v find vgs when i(ve_d1)=0.3125m
meas dc gate_source_std_100ma_v find vgs when i(ve_d1)=3.125m
meas dc gate_source_std_150ma_v find vgs when i(ve_d1)=4.6875m
meas dc gate_source_long_10ma_v find vgs when i(ve_d2)=0.26316m
meas dc gate_source_long_100ma_v find vgs when i(ve_d2)=2.6316m
meas dc gate_source_long_150ma_v find vgs when i(ve_d2)=3.9474m
meas dc gate_source_hvt_10ma_v find vgs when i(ve_d3)=0.26316m
meas dc gate_source_hvt_100ma_v find vgs when i(ve_d3)=2.6316m
meas dc gate_source_hvt_150ma_v find vgs when i(ve_d3)=3.9474m
.endc
.end
