* regulated starting state, written from the deck's own parameters
* the sequencer starts in its regulating state (sequencer_regulating.vvp), but a cosimulated output reads
* low until its first event 0.1 ns into the run, so the enables are set high here through the output buffers
* and dip for about 0.2 ns at the start, which the soft-start latch rides through

* output filter
* the output starts at its regulation level, four times half of REF after the board's 1 kohm into the 200 kohm
* divider; 9 mv above it the amplifier cuts the duty in the first cycles and the loop takes 0.5 us to recover
* PA conducts for the duty that covers the output and about 1.3 ohm of stack and inductor resistance (2.0 ohm of p stack
* for the duty, 0.8 ohm of n stack for the rest, 42 mohm of winding), and the inductor
* current at t = 0 is its valley (iload less half the ripple) plus its fall until PA turns on 4.4 ns later
* (clock edge at 1 ns, 1.5 ns of ramp reset, about 1.9 ns of comparator and gate drive)
.param vstart={2*vref*200k/201k}
.param duty={(vstart+1.3*iload)/vdd}
.param ripple={(vdd-vstart)*duty/(60n*100meg)}
.param istart={iload-ripple/2+vstart/60n*4.4n}
.ic v(vout)={vstart} v(lx)={vstart+42m*istart}

* rails
.ic v(xdut.vm1)={vdd/3} v(xdut.vm2)={2*vdd/3}

* controller
* error amplifier output where the ramp crosses it at the end of the on-time; the ramp starts from 0.17 of vm1
* with a slope that follows 1/RC of the kit's corner, 0.124 v/ns at typical. Below about 20 mA the inductor lifts
* LX through the rising dead time, which adds about 0.2 ns to the duty.
.param slope={0.124e9*325/sw_sky130_fd_pr__res_high_po_rs*2e-15/sw_cap_mim_ca}
.param crossing={duty*10n-(iload < 0.02 ? 0.2n : 0)}
.ic v(xdut.xctl.vea)={0.17*vdd/3+slope*crossing} v(xdut.xctl.vramp)=1.2

* ramp floor at its switching level, 0.17 of vm1, about 50 mv under its level with the clock stopped
.ic v(xdut.xctl.xramp.vbot)={0.17*vdd/3}

* soft-start finished, its clamp closed
.ic v(xdut.xctl.xss.done)={vdd/3} v(xdut.xctl.xss.done_b)=0

* sequencer outputs
.ic v(xdut.xseq.clk_en_n)=0 v(xdut.xseq.bias_n)=0 v(xdut.xseq.ea_n)=0 v(xdut.xseq.drv_n)=0 v(xdut.xseq.ss_n)=0 v(xdut.xseq.pgood_n)=0
