LIF channel rate at 20 nA under a 100 mV square wave on VDD, period 100n
.param iin=20n ibias=100n tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) i(viin) i(vibias)

.control
set wr_singlescale
set wr_vecnames

* CLEAN
* The square wave is held off past the end of this run, so it sets no breakpoints.
tran 5n 450u 0 20n uic
wrdata clean.txt v(spike) v(vdd)
meas tran iin_clean avg i(viin) from=200u to=450u
meas tran ibias_clean avg i(vibias) from=200u to=450u
let iin_clean_na = iin_clean*1e9
let ibias_clean_na = ibias_clean*1e9
echo "iin_clean_na = $&iin_clean_na"
echo "ibias_clean_na = $&ibias_clean_na"

* RIPPLE
* It starts once the channel has settled, to save the edges of the power-up.
alterparam rip=100m
alterparam rip_delay=120u
reset
tran 1n 450u 0 20n uic
wrdata ripple.txt v(spike) v(vdd)
meas tran iin_ripple avg i(viin) from=200u to=450u
meas tran ibias_ripple avg i(vibias) from=200u to=450u
let iin_ripple_na = iin_ripple*1e9
let ibias_ripple_na = ibias_ripple*1e9
echo "iin_ripple_na = $&iin_ripple_na"
echo "ibias_ripple_na = $&ibias_ripple_na"

.endc
.end
