LIF channel firing on a known membrane current, for the model
.param ibias=100n tramp=10u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY, BIAS SINK AND INPUT
Vsupply vsrc 0 pwl(0 0 {tramp} {vdd})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0
Bbias ibias_src 0 I = {ibias} * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(ibias_src), 0)/0.02))
Rbias ibias_src 0 2G
Vibias ibias ibias_src 0
Cbias ibias 0 0.5p
Rin iin 0 100G
Cin iin 0 0.5p

* MEMBRANE CURRENT
* 100 nA straight into MEM with IIN open, so the ramp gives C_m without the synapse.
Binj 0 inj_src I = 100n * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(vdd) - v(inj_src), 0)/0.02))
Rinj inj_src 0 100G
Viinj inj_src xdut.mem 0

Xdut iin ibias vdd 0 0 spike vdd_ip 0 lif_channel
Xload spike 0 0 vdd vdd spike_b sky130_fd_sc_hd__inv_1
Cload spike 0 20f

.save v(vdd) v(xdut.mem) v(xdut.ith) v(xdut.fire) v(spike) i(viinj)
.tran 1n 90u 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata inject.txt v(vdd) v(xdut.mem) v(xdut.ith) v(xdut.fire) v(spike) i(viinj)
.endc
.end
