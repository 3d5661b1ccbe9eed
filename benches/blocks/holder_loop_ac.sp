rail holder loop gain from the reference inputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* other corners: ss or ff here, then the kit's continuous/parameters_res_high and _cap_high (or _low) includes
.include ../../circuits/ladder.sp
.include ../../circuits/rail_holder.sp
.include ../../circuits/domain_decap.sp
.param vdd=5.0 load1=0 load2=0 drive1=1 drive2=0
.temp 27

vin vin 0 {vdd}
.nodeset v(vm1)={vdd/3} v(vm2)={2*vdd/3}
xladder vin 0 ref2p ref2n ref1p ref1n ladder
xhold2 vin vin vm2 vm1 hold2n hold2p en_top en_mid2 rail_holder
xhold1 vin vm2 vm1 0 hold1n hold1p en_mid1 en_bot rail_holder
xcap3 vin vm2 domain_decap
xcap2 vm2 vm1 domain_decap
xcap1 vm1 0 domain_decap

ven_top en_top vm2 {vdd/3}
ven_mid2 en_mid2 vm1 {vdd/3}
ven_mid1 en_mid1 vm1 {vdd/3}
ven_bot en_bot 0 {vdd/3}

* both taps of one holder driven together
* the amplifiers see the tap against the rail, so the rail follows h = L/(1+L) and L = h/(1-h)
vdrive2n hold2n ref2n dc 0 ac {drive2}
vdrive2p hold2p ref2p dc 0 ac {drive2}
vdrive1n hold1n ref1n dc 0 ac {drive1}
vdrive1p hold1p ref1p dc 0 ac {drive1}

* domain loads, switched in once the rail's domain and the domain above are up, so that the transient operating point starts the holders first
* with the domain above still starved, 4 ma out of vm1 at tt held both rails low
bload1 0 vm1 i = {load1}*min(max((v(vm1)-1)*5, 0), 1)*min(max((v(vm2)-v(vm1)-1)*5, 0), 1)
bload2 0 vm2 i = {load2}*min(max((v(vm2)-v(vm1)-1)*5, 0), 1)*min(max((v(vin)-v(vm2)-1)*5, 0), 1)

.control
set num_threads=1

* crossing and phase margin per holder and load; a negative load leaves the rail through the source follower
* newton iteration found states with a rail collapsed under load, so every point starts from the transient operating point
foreach hold 1 2
  foreach load -7m -4m -1m -0.3m 0 0.3m 1m 4m 7m
    if $hold = 1
      alterparam drive1=1
      alterparam drive2=0
      alterparam load1=$load
      alterparam load2=0
    else
      alterparam drive1=0
      alterparam drive2=1
      alterparam load1=0
      alterparam load2=$load
    end
    reset
    optran 0 0 0 10n 20u 0
    ac dec 40 1k 1g
    if $hold = 1
      let h = v(vm1)/v(hold1n)
    else
      let h = v(vm2)/v(hold2n)
    end
    let loop = h/(1-h)
    let gain_db = db(loop)
    let phase = 180/pi*cph(loop)
    echo "holder $hold, load $load"
    let low_gain_db = gain_db[0]
    print low_gain_db
    meas ac crossing when gain_db=0 fall=1
    meas ac phase_at find phase at=crossing
    let margin = 180+phase_at
    print margin
  end
end
.endc
.end
