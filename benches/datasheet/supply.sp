LIF channel rate and supply current at 20 nA, VDD from 1.62 to 1.98 V
.param iin=20n ibias=100n tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) i(vidd) i(viin) i(vibias)

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* ONE RUN A SUPPLY
* Process and temperature stay those of the corner. Each run is the rate bench at its own supply.
foreach level 1.62 1.71 1.80 1.89 1.98
  alterparam vstart=$level
  alterparam vend=$level
  reset
  tran 5n 400u 0 20n uic
  wrdata supply_{$level}.txt v(spike) v(vdd) i(vidd) i(viin)
end
.endc
.end
