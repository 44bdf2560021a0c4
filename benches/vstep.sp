LIF channel rate at 20 nA, supply stepped from 1.62 to 1.98 V
.param iin=20n ibias=100n tramp=10u vstart=1.62 vend=1.98 tstep=400u rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) i(viin) i(vibias)
.tran 5n 750u 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata vstep.txt v(spike) v(vdd)
meas tran iin_low avg i(viin) from=150u to=400u
meas tran iin_high avg i(viin) from=500u to=750u
meas tran ibias_avg avg i(vibias) from=150u to=750u
let iin_low_na = iin_low*1e9
let iin_high_na = iin_high*1e9
let ibias_na = ibias_avg*1e9
print iin_low_na iin_high_na ibias_na
.endc
.end
