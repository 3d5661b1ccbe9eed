error amplifier on its type-iii network, behavioural modulator with the power stage's source resistance and off-chip lc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/error_amp.sp
.include ../../circuits/compensation.sp

.param vdd=5.0
.param vm1v={vdd/3}
.param tper=10n
.param iload=0.05
.param rsource=3.75

* ramp from 0.17 of vm1, its slope following 1/RC of the corner's res_high_po and mim as in the converter
.param vrampbot={0.17*vm1v}
.param slope={0.124e9*325/sw_sky130_fd_pr__res_high_po_rs*2e-15/sw_cap_mim_ca}
.csparam slope_cs={slope}

vsup vm1 0 {vm1v}
vref vss 0 0.45
ibias ib 0 20u
vhold hold 0 0

xea vm1 0 vss vfb vea ib hold error_amp
xcomp sense vfb vea 0 compensation
* comparator inputs and wiring, estimated
cvea vea 0 40f

* pwm modulator: lx's cycle average is vdd times the on-time over the period, the on-time being the
* amplifier's height above the ramp floor over the slope; 2 ns of comparator, shifter and driver delay
bmod m0 0 v = {2*vdd/(slope*tper)}*(v(vea)-{vrampbot})
rmod m0 m1 50
tdly m1 0 m2 0 z0=50 td=2n
rterm m2 0 50
blx lx 0 v = v(m2)

* power stage as a source resistance, then the inductor, output capacitor and load
* The converter's stage reads 3.4 to 5.0 ohm between the duty and lx's cycle average at tt, 4.1 to 5.5 ohm at fast
* and 5.8 to 7.0 ohm at slow with 50 mA, and 3.5 to 5 ohm at tt with 100 mA (loop, 2026-12-21): about 1.4 ohm of
* stack conduction at tt, the rest from the edges' timing. It damps the lc far more than the bridge's on-resistance
* alone, so each load is run across its whole range.
rsrc lx l1 {rsource}
ll l1 l2 60n
rdcr l2 vo 0.042
co vo c1 16n
resr c1 0 0.11
rload vo 0 {1.8/iload}

* loop injection
vinj sense vo dc 0 ac 1

* network alone, driven from each side with the others held
vza1 za_vout 0 0
vza2 za_vfb 0 0
iza 0 za_vea dc 0 ac 1
xza za_vout za_vfb za_vea 0 compensation
vzb1 zb_vea 0 0
vzb2 zb_vfb 0 0
izb 0 zb_vout dc 0 ac 1
xzb zb_vout zb_vfb zb_vea 0 compensation

.save v(vea) v(vfb) v(vo) v(sense) v(za_vea) v(zb_vout) i(vsup)
.control
set num_threads=1
let slope_v_per_ns = slope_cs*1e-9
echo "slope_v_per_ns = $&slope_v_per_ns"
op
let vea_dc = v(vea)
let ea_ua = -i(vsup)*1e6
echo "vea_dc_v = $&vea_dc"
echo "amp_current_ua = $&ea_ua"
ac dec 50 10 1g

* network elements from the driving-point admittances
let yf = 1/v(za_vea)
let yi = 1/v(zb_vout)
let w = 2*pi*frequency
let ctot = imag(yf[0])/w[0]
let cin3 = imag(yi[0])/w[0]
let r1 = 1/real(yi[0])
* 400 mhz, well above both poles
let ihi = 380
let c1 = imag(yf[ihi])/w[ihi]
let r2 = 1/real(yf[ihi])
let r3 = 1/(real(yi[ihi]) - 1/r1)
let c2 = ctot - c1
let fz1 = 1/(2*pi*r2*c2)/1e6
let fz2 = 1/(2*pi*(r1+r3)*cin3)/1e6
let fp1 = 1/(2*pi*r3*cin3)/1e6
let fp2 = (c1+c2)/(2*pi*r2*c1*c2)/1e6
let c1_ff = c1*1e15
let c2_pf = c2*1e12
let r2_kohm = r2/1e3
echo "c1_ff = $&c1_ff"
echo "c2_pf = $&c2_pf"
echo "r2_kohm = $&r2_kohm"
echo "zero1_mhz = $&fz1"
echo "zero2_mhz = $&fz2"
echo "pole1_mhz = $&fp1"
echo "pole2_mhz = $&fp2"

* amplifier gain with the network as its load, gain-bandwidth read in its -20 db/decade range
let amp = -v(vea)/v(vfb)
let amp_db = db(amp)
let amp_dc_db = amp_db[0]
echo "amp_dc_gain_db = $&amp_dc_db"
meas ac a10 find amp_db at=10e6
let gbw_mhz = 10*10^(a10/20)
echo "amp_gbw_mhz = $&gbw_mhz"

* converter loop at each load and each end of its source resistance
foreach load_ma 50 100
  if $load_ma eq 50
    set sources = ( 3.4 5.0 7.0 )
  else
    set sources = ( 3.5 5.0 )
  end
  foreach rs $sources
    let rl = 1.8e3/$load_ma
    alter rload = $&rl
    alter rsrc = $rs
    op
    let vo_dc = v(vo)
    let vea_dc = v(vea)
    echo "case at $load_ma mA and $rs ohm, vout $&vo_dc V, vea $&vea_dc V"
    ac dec 50 100k 100meg
    let loop = -v(vo)/v(sense)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    meas ac fc when loop_db=0 fall=last
    meas ac ph_c find loop_ph at=fc
    let fc_mhz = fc/1e6
    let pm = 180 + ph_c
    echo "crossover_mhz = $&fc_mhz"
    echo "phase_margin_deg = $&pm"
  end
end
.endc
.end
