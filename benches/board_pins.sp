* supply's 50 mohm of source resistance, 33 nf with 70 mohm at the pin
rsup vsup vin 50m
cin vin cin_esr 33n
rcin cin_esr 0 70m

* output filter
lout lx lout_dcr 60n
rdcr lout_dcr vout 42m
cout vout cout_esr 16n
rcout cout_esr 0 110m

* reference through 1 kohm, grounded by refon=0
vref ref_source 0 {vref*refon}
rref ref_source ref 1k

* clock through 50 ohm
rclk clk_source clk 50

* pgood into a pin
cpgood pgood 0 2p

xdut vin 0 lx sense ref clk en pgood tavstack
