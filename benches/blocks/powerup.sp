LIF channel power-up: supply ramps of 1 us to 1 ms, with and without bias current
.param iin=0.5n ibias=100n tramp=1u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* 0.5 NA WITH BIAS
* Each run lasts 200 us past the ramp, about seven time constants of VTH at ss_cold.
tran 5n 201u 0 50n uic
wrdata powerup_ramp_1u_0p5n.txt v(spike) v(vdd)

alterparam tramp=10u
reset
tran 5n 210u 0 50n uic
wrdata powerup_ramp_10u_0p5n.txt v(spike) v(vdd)

alterparam tramp=100u
reset
tran 10n 300u 0 100n uic
wrdata powerup_ramp_100u_0p5n.txt v(spike) v(vdd)

alterparam tramp=1m
reset
tran 10n 1.2m 0 200n uic
wrdata powerup_ramp_1m_0p5n.txt v(spike) v(vdd)

* 0.5 NA, BIAS SINK OFF
alterparam ibias=0
alterparam tramp=1u
reset
tran 5n 51u 0 50n uic
wrdata powerup_ramp_1u_nobias.txt v(spike) v(vdd)

alterparam tramp=10u
reset
tran 5n 60u 0 50n uic
wrdata powerup_ramp_10u_nobias.txt v(spike) v(vdd)

alterparam tramp=100u
reset
tran 10n 150u 0 100n uic
wrdata powerup_ramp_100u_nobias.txt v(spike) v(vdd)

alterparam tramp=1m
reset
tran 10n 1.05m 0 200n uic
wrdata powerup_ramp_1m_nobias.txt v(spike) v(vdd)

* 200 NA WITH BIAS
* The 2 ns step keeps the widths within about 1 ns.
alterparam ibias=100n
alterparam iin=200n
alterparam tramp=1u
reset
tran 1n 41u 0 2n uic
wrdata powerup_ramp_1u_200n.txt v(spike) v(vdd)

alterparam tramp=10u
reset
tran 1n 50u 0 2n uic
wrdata powerup_ramp_10u_200n.txt v(spike) v(vdd)

.endc
.end
