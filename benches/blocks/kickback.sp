VTH step per reset of lif_comparator at 100 nA
.param imem=100n tramp=10u tstop=320u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vsupply vsrc 0 pwl(0 0 {tramp} {vdd})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0

* BIAS CURRENTS
* Each turns on with the supply and cannot lift its pin above VDD, as the PMOS sources of lif_bias would not.
Bith vdd ith I = 100n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(ith), 0)/0.05))
Bitail vdd itail I = 100n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(itail), 0)/0.05))
Bicmp vdd icmp I = 50n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(icmp), 0)/0.05))
Biref vdd iref I = 25n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(iref), 0)/0.05))

* MEMBRANE
Bmem vdd mem I = {imem} * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(mem), 0)/0.05))
Cmem mem 0 1.6p

Xcomparator mem ith itail icmp fire vdd_ip 0 lif_comparator
Xrefractory fire mem iref spike vdd_ip 0 lif_refractory

* PIN WIRES AS IN LIF_CHANNEL
Cw_mem mem 0 20f
Cw_ith ith 0 5f
Cw_itail itail 0 3f
Cw_icmp icmp 0 3f
Cw_iref iref 0 3f
Cw_fire fire 0 2f
Cw_spike spike 0 3f

* SPIKE LOAD
Xload spike 0 0 vdd vdd spike_load sky130_fd_sc_hd__inv_1
Cload spike 0 20f

* MEM ABOVE VTH
Bover over 0 V = v(mem) - v(ith)

.save v(mem) v(ith) v(over) v(spike) v(vdd)
* Gear integration, as in the refractory bench.
.option method=gear
.tran 0.1n {tstop} 0 1n uic

.control
set noaskquit
run

* TWO FIRINGS AFTER VTH HAS SETTLED
* The step is VTH just before a crossing less its lowest value during the reset that follows.
meas tran t_cross when v(over)=0 rise=1 td=300u
meas tran t_cross_next when v(over)=0 rise=2 td=300u
let t_after = t_cross + 1u
meas tran vth_cross find v(ith) at=$&t_cross
meas tran vth_low min v(ith) from=$&t_cross to=$&t_after
meas tran vth_next find v(ith) at=$&t_cross_next
meas tran vth_mean avg v(ith) from=$&t_cross to=$&t_cross_next
let vth_mv = vth_cross * 1000
let vth_step_mv = (vth_cross - vth_low) * 1000
let vth_drift_mv = (vth_cross - vth_next) * 1000
let vth_cross_above_mean_mv = (vth_cross - vth_mean) * 1000
echo "vth_mv = $&vth_mv"
echo "vth_step_mv = $&vth_step_mv"
echo "vth_drift_mv = $&vth_drift_mv"
echo "vth_cross_above_mean_mv = $&vth_cross_above_mean_mv"
wrdata kickback.txt v(ith) v(mem) v(spike)
.endc
.end
