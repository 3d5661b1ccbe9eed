ladder and rail holders under domain loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* other corners: ss or ff here, then the kit's continuous/parameters_res_high and _cap_high (or _low) includes
.include ../../circuits/ladder.sp
.include ../../circuits/rail_holder.sp
.include ../../circuits/domain_decap.sp
.param vdd=5.0 enable=1
.temp 27

vin vin 0 {vdd}
.nodeset v(vm1)={vdd/3} v(vm2)={2*vdd/3}
xladder vin 0 ref2p ref2n ref1p ref1n ladder
xhold2 vin vin vm2 vm1 ref2n ref2p en_top en_mid2 rail_holder
xhold1 vin vm2 vm1 0 ref1n ref1p en_mid1 en_bot rail_holder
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

* 7 ma into and out of vm2, then vm1, 1.5 us each
iload2 0 vm2 pwl(0 0 1.5u 0 1.51u 7m 3u 7m 3.01u -7m 4.5u -7m 4.51u 0)
iload1 0 vm1 pwl(0 0 6u 0 6.01u 7m 7.5u 7m 7.51u -7m 9u -7m 9.01u 0)

.control
set num_threads=1
op
tran 2n 10u 0 10n
let top = v(vin)-v(vm2)
let middle = v(vm2)-v(vm1)
let bottom = v(vm1)
let third = v(vin)/3

* domain errors in mv at the end of each plateau
foreach t 1.45u 2.95u 4.45u 7.45u 8.95u
  echo "plateau ending $t"
  meas tran top_v find top at=$t
  meas tran middle_v find middle at=$t
  meas tran bottom_v find bottom at=$t
  meas tran third_v find third at=$t
  let top_mv = (top_v-third_v)*1e3
  let middle_mv = (middle_v-third_v)*1e3
  let bottom_mv = (bottom_v-third_v)*1e3
  print top_mv middle_mv bottom_mv
end

meas tran iin_quiet avg i(vin) from=1.2u to=1.45u
let iin_ua = -iin_quiet*1e6
print iin_ua
.endc
.end
