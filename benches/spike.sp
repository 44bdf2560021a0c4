LIF channel power-up and spike swing at 20 nA
.param iin=20n ibias=100n tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) v(xdut.mem) i(viin) i(vibias)
.tran 5n 500u 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata spike.txt v(spike) v(vdd) v(xdut.mem)
meas tran iin_avg avg i(viin) from=250u to=500u
meas tran ibias_avg avg i(vibias) from=250u to=500u
let iin_na = iin_avg*1e9
let ibias_na = ibias_avg*1e9
print iin_na ibias_na
.endc
.end
