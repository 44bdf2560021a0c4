LIF channel power-up, fast and slow supply ramps and a late bias sink
.param iin=200n ibias=100n tramp=1u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* FAST RAMP, 200 NA
* VBC falls soon after the ramp and the synapse dumps its gate charge into MEM, so the first spike
* comes while the bias lines are still settling. The 2 ns step keeps the widths within about 1 ns,
* because the timer trips on a slow ramp that the step control does not see coming.
tran 1n 41u 0 2n uic
wrdata powerup_ramp_1u_200n.txt v(spike) v(vdd)

* SLOW RAMP, 0.5 NA
* Below the leak the channel must not fire at all, so every event here is a false one.
alterparam iin=0.5n
alterparam tramp=1m
reset
tran 10n 1.05m 0 200n uic
wrdata powerup_ramp_1m_0p5n.txt v(spike) v(vdd)

* FAST RAMP, NO BIAS CURRENT
* With the bias sink off nothing is biased, and the refractory must still come up idle.
alterparam ibias=0
alterparam tramp=1u
reset
tran 5n 30u 0 50n uic
wrdata powerup_ramp_1u_nobias.txt v(spike) v(vdd)

* LATE BIAS SINK, 200 NA AND 20 NA
* The sink turns on 40 us after a 1 us ramp, as when a channel of the array is enabled. MEM has
* crept up meanwhile, so the comparator reads fire as soon as it is biased, while the IBIAS line is
* still coming down.
alterparam ibias=100n
alterparam iin=200n
alterparam sink_on=40u
reset
tran 1n 80u 0 2n uic
wrdata powerup_late_200n.txt v(spike) v(vdd)

alterparam iin=20n
reset
tran 5n 100u 0 5n uic
wrdata powerup_late_20n.txt v(spike) v(vdd)

.endc
.end
