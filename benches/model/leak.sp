LIF channel leak legs, threshold and idle current, for the model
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

* LEAK CODES
* From 45 us, 5 us windows of codes 0 1 0 2 0 4 0 with MEM held at 0.08 V, then the same at 0.20 V,
* then code 1 with MEM at VSS from 115 us. Each leg is read against the code 0 windows on either
* side, because the synapse still sources a slowly falling current into MEM with no input.
Vlk0 lk0_src 0 pwl(0 0 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0 115u 0 115.01u {vdd})
Vlk1 lk1_src 0 pwl(0 0 60u 0 60.01u {vdd} 65u {vdd} 65.01u 0 95u 0 95.01u {vdd} 100u {vdd} 100.01u 0)
Vlk2 lk2_src 0 pwl(0 0 70u 0 70.01u {vdd} 75u {vdd} 75.01u 0 105u 0 105.01u {vdd} 110u {vdd} 110.01u 0)
Rlk0 lk0_src lk0 1k
Rlk1 lk1_src lk1 1k
Rlk2 lk2_src lk2 1k

* MEMBRANE HELD
* MEM is held through 10 kOhm, and the ammeter reads the leak of the selected legs.
Vhold hold 0 pwl(0 0 45u 0 45.01u 0.08 80u 0.08 80.01u 0.2 115u 0.2 115.01u 0)
Vileak hold hold_meter 0
Rhold hold_meter xdut.mem 10k

Xdut iin ibias lk0 lk1 lk2 spike vdd_ip 0 lif_channel
Xload spike 0 0 vdd vdd spike_b sky130_fd_sc_hd__inv_1
Cload spike 0 20f

.save v(vdd) v(ibias) v(iin) v(xdut.mem) v(xdut.ith) v(spike) i(vileak) i(vidd)
.tran 10n 130u 0 100n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata leak.txt v(vdd) v(ibias) v(xdut.mem) v(xdut.ith) v(spike) i(vileak) i(vidd)
.endc
.end
