LIF channel energy per spike, t_ref and t_dead at 20 and 100 nA
.param iin=20n ibias=100n tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) i(vidd) i(viin) v(xdut.mem) v(xdut.ith) v(xdut.fire)

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* TIMING OF ONE FIRING
* The crossing is where the ramp of MEM, fitted between 0.1 and 0.2 V, reaches VTH, because at
* slow slopes the comparator fires a few mV before MEM gets there. The release is the ramp after
* the reset extrapolated back to the level MEM was held at. t_dead runs from the crossing to the
* release, and t_ref is the SPIKE width at half VDD.

* 20 NA
tran 5n 400u 0 20n uic
wrdata spiking_20n.txt v(spike) v(vdd) i(vidd) i(viin)
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
meas tran t_low when v(xdut.mem)=0.1 rise=1 td=300u
meas tran t_high when v(xdut.mem)=0.2 rise=1 td=$&t_low
meas tran vth find v(xdut.ith) at=$&t_high
let ramp = 0.1 / (t_high - t_low)
let t_cross = t_high + (vth - 0.2) / ramp
meas tran t_fire when v(xdut.fire)=$&half rise=1 td=$&t_high
meas tran t_rise when v(spike)=$&half rise=1 td=$&t_high
meas tran t_fall when v(spike)=$&half fall=1 td=$&t_rise
meas tran v_hold find v(xdut.mem) at=$&t_fall
meas tran mem_peak max v(xdut.mem) from=$&t_high to=$&t_fall
meas tran t_10mv when v(xdut.mem)=0.01 rise=1 td=$&t_fall
meas tran t_20mv when v(xdut.mem)=0.02 rise=1 td=$&t_10mv
let release_ramp = 0.01 / (t_20mv - t_10mv)
let t_release = t_10mv - (0.01 - v_hold) / release_ramp
let vth_20n_mv = vth * 1000
let over_20n_mv = (mem_peak - vth) * 1000
let fire_20n_us = (t_fire - t_cross) * 1e6
let spike_20n_us = (t_rise - t_cross) * 1e6
let t_ref_20n_us = (t_fall - t_rise) * 1e6
let t_dead_20n_us = (t_release - t_cross) * 1e6
echo "vth_20n_mv = $&vth_20n_mv"
echo "over_20n_mv = $&over_20n_mv"
echo "fire_20n_us = $&fire_20n_us"
echo "spike_20n_us = $&spike_20n_us"
echo "t_ref_20n_us = $&t_ref_20n_us"
echo "t_dead_20n_us = $&t_dead_20n_us"

* 100 NA
alterparam iin=100n
reset
tran 5n 140u 0 5n uic
wrdata spiking_100n.txt v(spike) v(vdd) i(vidd) i(viin)
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
meas tran t_low when v(xdut.mem)=0.1 rise=1 td=100u
meas tran t_high when v(xdut.mem)=0.2 rise=1 td=$&t_low
meas tran vth find v(xdut.ith) at=$&t_high
let ramp = 0.1 / (t_high - t_low)
let t_cross = t_high + (vth - 0.2) / ramp
meas tran t_fire when v(xdut.fire)=$&half rise=1 td=$&t_high
meas tran t_rise when v(spike)=$&half rise=1 td=$&t_high
meas tran t_fall when v(spike)=$&half fall=1 td=$&t_rise
meas tran v_hold find v(xdut.mem) at=$&t_fall
meas tran mem_peak max v(xdut.mem) from=$&t_high to=$&t_fall
meas tran t_10mv when v(xdut.mem)=0.01 rise=1 td=$&t_fall
meas tran t_20mv when v(xdut.mem)=0.02 rise=1 td=$&t_10mv
let release_ramp = 0.01 / (t_20mv - t_10mv)
let t_release = t_10mv - (0.01 - v_hold) / release_ramp
let vth_100n_mv = vth * 1000
let over_100n_mv = (mem_peak - vth) * 1000
let fire_100n_us = (t_fire - t_cross) * 1e6
let spike_100n_us = (t_rise - t_cross) * 1e6
let t_ref_100n_us = (t_fall - t_rise) * 1e6
let t_dead_100n_us = (t_release - t_cross) * 1e6
echo "vth_100n_mv = $&vth_100n_mv"
echo "over_100n_mv = $&over_100n_mv"
echo "fire_100n_us = $&fire_100n_us"
echo "spike_100n_us = $&spike_100n_us"
echo "t_ref_100n_us = $&t_ref_100n_us"
echo "t_dead_100n_us = $&t_dead_100n_us"
.endc
.end
