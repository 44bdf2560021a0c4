lif_comparator firing edge against the MEM slope, and the dead time with lif_refractory in the loop
.param imem=2n tramp=10u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vsupply vsrc 0 pwl(0 0 {tramp} {vdd})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0

* BIAS CURRENTS
* Each turns on with the supply and cannot lift its pin above VDD, as the PMOS sources of lif_bias would not.
Bith vdd ith I = 100n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(ith), 0)/0.05))
Bitail vdd itail I = 200n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(itail), 0)/0.05))
Bicmp vdd icmp I = 25n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(icmp), 0)/0.05))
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

.save v(mem) v(ith) v(over) v(fire) v(spike) v(vdd)

.control
set noaskquit
* Figures that later runs use are created here, so they outlive the plot of the run that sets them.
* The firing edge is FIRE through 10% of VDD, before the reset it starts has moved MEM.
let supply = 0
let half = 0
let edge = 0

* 2 NA, FIRST FIRING
* VTH has settled long before MEM first reaches it (R_th C_TH is below 10 us at every corner).
* The edge is taken against VTH rather than against the crossing, because the comparator fires a
* few mV below VTH at slow slopes and MEM may never reach it.
tran 1n 420u 0 10n uic
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
let edge = 0.1 * supply
meas tran tf_2n when v(fire)=$&edge rise=1 td=60u
meas tran mem_2n find v(mem) at=$&tf_2n
meas tran vth_2n find v(ith) at=$&tf_2n
let over_2n_mv = (mem_2n - vth_2n) * 1000
let vth_2n_mv = vth_2n * 1000
echo "vth_2n_mv = $&vth_2n_mv"
echo "over_2n_mv = $&over_2n_mv"

* 20 NA
alterparam imem=20n
reset
tran 1n 160u 0 2n uic
meas tran tf_20n when v(fire)=$&edge rise=1 td=100u
meas tran mem_20n find v(mem) at=$&tf_20n
meas tran vth_20n find v(ith) at=$&tf_20n
let over_20n_mv = (mem_20n - vth_20n) * 1000
echo "over_20n_mv = $&over_20n_mv"

* 200 NA
alterparam imem=200n
reset
tran 0.1n 110u 0 1n uic
meas tran tf_200n when v(fire)=$&edge rise=1 td=100u
meas tran mem_200n find v(mem) at=$&tf_200n
meas tran vth_200n find v(ith) at=$&tf_200n
let t_before = tf_200n - 1u
meas tran tc_200n when v(over)=0 rise=1 td=$&t_before
meas tran th_200n when v(fire)=$&half rise=1 td=$&t_before
let over_200n_mv = (mem_200n - vth_200n) * 1000
let fire_200n_us = (th_200n - tc_200n) * 1e6
echo "over_200n_mv = $&over_200n_mv"
echo "fire_200n_us = $&fire_200n_us"

* 100 NA, FIRING EDGE AND DEAD TIME
alterparam imem=100n
reset
tran 0.1n 110u 0 1n uic
meas tran tf_100n when v(fire)=$&edge rise=1 td=100u
meas tran mem_100n find v(mem) at=$&tf_100n
meas tran vth_100n find v(ith) at=$&tf_100n
let t_before = tf_100n - 1u
meas tran tc_100n when v(over)=0 rise=1 td=$&t_before
meas tran th_100n when v(fire)=$&half rise=1 td=$&t_before
let over_100n_mv = (mem_100n - vth_100n) * 1000
let fire_100n_us = (th_100n - tc_100n) * 1e6
echo "over_100n_mv = $&over_100n_mv"
echo "fire_100n_us = $&fire_100n_us"

* The release is the ramp after the reset extrapolated back to the level MEM was held at, so the
* 0.14 us that 100 nA needs to lift 1.6 pF by 10 mV is not counted as dead time.
meas tran t_up when v(spike)=$&half rise=1 td=$&tc_100n
meas tran t_down when v(spike)=$&half fall=1 td=$&t_up
meas tran vmem_hold find v(mem) at=$&t_down
meas tran t_10mv when v(mem)=0.01 rise=1 td=$&t_up
meas tran t_20mv when v(mem)=0.02 rise=1 td=$&t_up
let slope = 0.01 / (t_20mv - t_10mv)
let t_release = t_10mv - (0.01 - vmem_hold) / slope
let t_dead_us = (t_release - tc_100n) * 1e6
let t_ref_us = (t_down - t_up) * 1e6
echo "t_ref_us = $&t_ref_us"
echo "t_dead_us = $&t_dead_us"
.endc
.end
