rail holders under 4 ma domain current steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* other corners: ss or ff here, then the kit's continuous/parameters_res_high and _cap_high (or _low) includes
.include ../../circuits/ladder.sp
.include ../../circuits/rail_holder.sp
.include ../../circuits/domain_decap.sp
.param vdd=5.0
.temp 27

vin vin 0 {vdd}
.nodeset v(vm1)={vdd/3} v(vm2)={2*vdd/3}
xladder vin 0 ref2p ref2n ref1p ref1n ladder
xhold2 vin vin vm2 vm1 ref2n ref2p en_top en_mid2 rail_holder
xhold1 vin vm2 vm1 0 ref1n ref1p en_mid1 en_bot rail_holder
xcap3 vin vm2 domain_decap
xcap2 vm2 vm1 domain_decap
xcap1 vm1 0 domain_decap

ven_top en_top vm2 {vdd/3}
ven_mid2 en_mid2 vm1 {vdd/3}
ven_mid1 en_mid1 vm1 {vdd/3}
ven_bot en_bot 0 {vdd/3}

* 10 ns edges: into vm1, back, out of vm1, back, then the same on vm2
* then 0.3 to 1 ma out of each rail and back, where the source follower's own pole is lowest
iload1 0 vm1 pwl(0 0 1u 0 1.01u 4m 2.5u 4m 2.51u 0 4u 0 4.01u -4m 5.5u -4m 5.51u 0 13u 0 13.01u -0.3m 14.5u -0.3m 14.51u -1m 16u -1m 16.01u -0.3m 17.5u -0.3m 17.51u 0)
iload2 0 vm2 pwl(0 0 7u 0 7.01u 4m 8.5u 4m 8.51u 0 10u 0 10.01u -4m 11.5u -4m 11.51u 0 19u 0 19.01u -0.3m 20.5u -0.3m 20.51u -1m 22u -1m 22.01u -0.3m 23.5u -0.3m 23.51u 0)

.control
set num_threads=1
op
tran 0.5n 25u 0 2n

* peak excursion against the settled value, and the last time outside 2 mv of it, per step
let vm1 = v(vm1)
let vm2 = v(vm2)
foreach step 1u 2.5u 4u 5.5u 14.5u 16u
  echo "vm1 step at $step"
  let ta = $step+1.35e-6
  let tb = $step+1.45e-6
  meas tran settled avg vm1 from=$&ta to=$&tb
  meas tran high max vm1 from=$step to=$&tb
  meas tran low min vm1 from=$step to=$&tb
  let peak_up_mv = (high-settled)*1e3
  let peak_down_mv = (low-settled)*1e3
  let error = abs(vm1-settled)
  meas tran worst max error from=$step to=$&tb
  let settle_ns = 0
  if worst > 2e-3
    meas tran last_out when error=2e-3 cross=last from=$step to=$&tb
    let settle_ns = (last_out-$step)*1e9
  end
  print peak_up_mv peak_down_mv settle_ns
end
foreach step 7u 8.5u 10u 11.5u 20.5u 22u
  echo "vm2 step at $step"
  let ta = $step+1.35e-6
  let tb = $step+1.45e-6
  meas tran settled avg vm2 from=$&ta to=$&tb
  meas tran high max vm2 from=$step to=$&tb
  meas tran low min vm2 from=$step to=$&tb
  let peak_up_mv = (high-settled)*1e3
  let peak_down_mv = (low-settled)*1e3
  let error = abs(vm2-settled)
  meas tran worst max error from=$step to=$&tb
  let settle_ns = 0
  if worst > 2e-3
    meas tran last_out when error=2e-3 cross=last from=$step to=$&tb
    let settle_ns = (last_out-$step)*1e9
  end
  print peak_up_mv peak_down_mv settle_ns
end
.endc
.end
