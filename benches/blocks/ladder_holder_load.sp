ladder and rail holders under domain load steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ladder.sp
.include ../../circuits/rail_holder.sp
.include ../../circuits/domain_decap.sp
.param vdd=5.0 enable=1

vin vin 0 {vdd}
xladder vin 0 gn2 ref2 gp2 gn1 ref1 gp1 ladder
xhold2 vin vm2 vm1 gn2 ref2 gp2 en_top en_mid2 rail_holder
xhold1 vm2 vm1 0 gn1 ref1 gp1 en_mid1 en_bot rail_holder
xcap3 vin vm2 domain_decap
xcap2 vm2 vm1 domain_decap
xcap1 vm1 0 domain_decap

* enables at domain levels, through 1 kohm
ven_top en_top_s vm2 {enable*vdd/3}
ren_top en_top_s en_top 1k
ven_mid2 en_mid2_s vm1 {enable*vdd/3}
ren_mid2 en_mid2_s en_mid2 1k
ven_mid1 en_mid1_s vm1 {enable*vdd/3}
ren_mid1 en_mid1_s en_mid1 1k
ven_bot en_bot_s 0 {enable*vdd/3}
ren_bot en_bot_s en_bot 1k

* net domain currents: 4 ma into vm2, then 2 ma out of vm1, then both ways back
iload2 0 vm2 pwl(0 0 1u 0 1.01u 4m 3u 4m 3.01u -4m 5u -4m 5.01u 0)
iload1 vm1 0 pwl(0 0 1u 0 1.01u 0 5u 0 5.01u 4m 7u 4m 7.01u -4m 9u -4m)

.control
set num_threads=1
op
print v(vm1) v(vm2) i(vin)
tran 10n 9u 0 50n
meas tran vm1_quiet find v(vm1) at=0.9u
meas tran vm2_quiet find v(vm2) at=0.9u
meas tran iin_quiet_ua find i(vin) at=0.9u
let iin_ua = -iin_quiet_ua*1e6
print iin_ua
meas tran vm2_src find v(vm2) at=2.9u
meas tran vm2_snk find v(vm2) at=4.9u
meas tran vm1_src find v(vm1) at=6.9u
meas tran vm1_snk find v(vm1) at=8.9u
.endc
.end
