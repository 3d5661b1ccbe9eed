* regulated starting state, written from the deck's own parameters
* the sequencer starts in its regulating state (sequencer_regulating.vvp), but a cosimulated output reads
* low until its first event 0.1 ns into the run, so the enables are set high here through the output buffers
* and dip for about 0.2 ns at the start, which the soft-start latch rides through

* output filter
* PA conducts for the duty that covers the output and about 0.9 ohm of stack and inductor resistance, and the inductor
* current at t = 0 is its valley (iload less half the ripple) plus its fall until PA turns on 4.4 ns later
* (clock edge at 1 ns, 1.5 ns of ramp reset, about 1.9 ns of comparator and gate drive)
.param duty={(1.8+0.9*iload)/vdd}
.param ripple={(vdd-1.8)*duty/(60n*100meg)}
.param istart={iload-ripple/2+1.8/60n*4.4n}
.ic v(vout)=1.8 v(lx)={1.8+42m*istart}

* rails
.ic v(xdut.vm1)={vdd/3} v(xdut.vm2)={2*vdd/3}

* controller
* error amplifier output where the ramp crosses it at the end of the on-time; the ramp starts from 0.17 of vm1
* with a slope that follows 1/RC of the kit's corner, 0.124 v/ns at typical
* the soft-start node is left to the operating point, which includes its leakage
.param slope={0.124e9*325/sw_sky130_fd_pr__res_high_po_rs*2e-15/sw_cap_mim_ca}
.ic v(xdut.xctl.vea)={0.17*vdd/3+slope*(duty*10n+0.15n)} v(xdut.xctl.vramp)=1.2

* sequencer outputs
.ic v(xdut.xseq.clk_en_n)=0 v(xdut.xseq.bias_n)=0 v(xdut.xseq.ea_n)=0 v(xdut.xseq.drv_n)=0 v(xdut.xseq.ss_n)=0 v(xdut.xseq.pgood_n)=0
