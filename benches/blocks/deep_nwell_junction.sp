deep n-well junction: the kit's p-well to deep n-well diode with the well held through the ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
* other corners: tt or ss here, and the temperature below
.temp 85

* the bridge's na well, 1.2 pf at 0.25 ff/um2, written as the kit's diode symbol writes it (x prefix, um2 and um)
* with the deep n-well at vin and the well behind 60 kohm, as the rails are held by the ladder in power-down
vdnw dnw 0 5.25
vrail rail 0 1.75
rwell rail well 60k
xjunction well dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=4800 perim=280

.control
set num_threads=1

* the kit's model as it stands: the transient stops at its first point
tran 0.1n 10n uic

* the model's series resistance is 900e-12 ohm over the area in um2, 0.19 pohm here; without it
* the well node solves, so the fault is that resistance and not the junction
altermod @d.xjunction.dsky130_fd_pr__model__parasitic__diode_pw2dn[rs]=0
op
let leakage = -i(vdnw)
let well = v(well)
echo "junction_leakage_a = $&leakage"
echo "well_v = $&well"
.endc
.end
