LIF channel synapse gain and input pin, with a slow membrane ramp for the comparator, for the model
.param ibias=100n tramp=10u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND BIAS SINK
Vsupply vsrc 0 pwl(0 0 {tramp} {vdd})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0
Bbias ibias_src 0 I = {ibias} * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(ibias_src), 0)/0.02))
Rbias ibias_src 0 2G
Vibias ibias ibias_src 0
Cbias ibias 0 0.5p

* STIMULUS
* 20 nA straight into MEM until 110 us, then 100 nA into IIN until 140 us, then 20 nA into IIN.
Vinject inject 0 pwl(0 0 110u 0 110.1u -1)
Vinput input 0 pwl(0 0 110u 0 110.1u 100n 140u 100n 140.1u 20n)
Binj 0 inj_src I = 20n * (1 + v(inject)) * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(vdd) - v(inj_src), 0)/0.02))
Rinj inj_src 0 100G
Viinj inj_src xdut.mem 0
Bin 0 iin_src I = v(input) * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(vdd) - v(iin_src), 0)/0.02))
Rin iin_src 0 100G
Viin iin_src iin 0
Cin iin 0 0.5p

Xdut iin ibias vdd 0 0 spike vdd_ip 0 lif_channel
Xload spike 0 0 vdd vdd spike_b sky130_fd_sc_hd__inv_1
Cload spike 0 20f

.save v(vdd) v(iin) v(xdut.mem) v(xdut.ith) v(xdut.fire) v(spike) i(viinj) i(viin)
.tran 5n 170u 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata synapse.txt v(vdd) v(iin) v(xdut.mem) v(xdut.ith) v(xdut.fire) v(spike) i(viinj) i(viin)
.endc
.end
