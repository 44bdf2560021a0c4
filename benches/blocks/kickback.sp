VTH of lif_comparator at the crossing for MEM charged by 2 to 200 nA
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

.save v(mem) v(ith) v(fire) v(vdd)

.control
set noaskquit
* Figures that later runs use are created here, so they outlive the plot of the run that sets them.
let edge = 0
let vth_idle_kept = 0
let above_20n_mv = 0
let above_100n_mv = 0
let above_200n_mv = 0

* 2 NA, IDLE AND FILTER TIME CONSTANT
* VTH is read where FIRE passes 10% of VDD, before the reset it starts kicks VTH. The comparator
* may fire a few mV before MEM reaches VTH, so the crossing itself is not used.
* No reset has happened before the first firing at 2 nA, so VTH there is its idle value. The time
* constant comes from the settling of VTH after the ramp, with the idle value as the end point.
tran 1n 420u 0 10n uic
let edge = 0.1 * v(vdd)[length(v(vdd)) - 1]
meas tran t_cross_2n when v(fire)=$&edge rise=1 td=60u
meas tran vth_idle find v(ith) at=$&t_cross_2n
meas tran vth_a find v(ith) at=15u
meas tran vth_b find v(ith) at=25u
let tau_us = 10 / ln((vth_idle - vth_a) / (vth_idle - vth_b))
let vth_idle_kept = vth_idle
let vth_idle_mv = vth_idle * 1000
echo "vth_idle_mv = $&vth_idle_mv"
echo "tau_us = $&tau_us"

* 20 NA
* Each current is read at a firing at least 100 us after the ramp, when VTH has settled.
alterparam imem=20n
reset
tran 1n 160u 0 2n uic
meas tran t_cross_20n when v(fire)=$&edge rise=1 td=100u
meas tran vth_20n find v(ith) at=$&t_cross_20n
let vth_20n_mv = vth_20n * 1000
let above_20n_mv = (vth_20n - vth_idle_kept) * 1000
echo "vth_20n_mv = $&vth_20n_mv"
echo "above_20n_mv = $&above_20n_mv"

* 100 NA
alterparam imem=100n
reset
tran 0.1n 110u 0 1n uic
meas tran t_cross_100n when v(fire)=$&edge rise=1 td=100u
meas tran vth_100n find v(ith) at=$&t_cross_100n
let vth_100n_mv = vth_100n * 1000
let above_100n_mv = (vth_100n - vth_idle_kept) * 1000
echo "vth_100n_mv = $&vth_100n_mv"
echo "above_100n_mv = $&above_100n_mv"

* 200 NA
alterparam imem=200n
reset
tran 0.1n 110u 0 1n uic
meas tran t_cross_200n when v(fire)=$&edge rise=1 td=100u
meas tran vth_200n find v(ith) at=$&t_cross_200n
let vth_200n_mv = vth_200n * 1000
let above_200n_mv = (vth_200n - vth_idle_kept) * 1000
echo "vth_200n_mv = $&vth_200n_mv"
echo "above_200n_mv = $&above_200n_mv"

* SPREAD OVER 2 TO 200 NA
let spread = vector(4)
let spread[0] = 0
let spread[1] = above_20n_mv
let spread[2] = above_100n_mv
let spread[3] = above_200n_mv
let spread_mv = maximum(spread) - minimum(spread)
echo "spread_mv = $&spread_mv"
.endc
.end
