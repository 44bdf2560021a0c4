LIF channel transfer, 2 to 100 nA
.param iin=2n ibias=100n tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) i(viin)

.control
set wr_singlescale
set wr_vecnames

* WINDOWS
* Each run lasts the opening time plus seven periods at ss_cold, the slowest corner, so the
* extractor has at least five whole periods in its window. Every window opens after the synapse
* has settled and after 7 R_th C_TH at ss_cold (about 65 us), so VTH has settled too. The largest
* step scales with the period, because the refractory's ramp is linear and the solver would
* otherwise cross its trip point up to one step late.

* 2 NA
tran 5n 5.2m 0 200n uic
wrdata transfer_2n.txt v(spike) v(vdd)
meas tran iin_2n avg i(viin) from=900u to=5.2m
let iin_2n_na = iin_2n*1e9
echo "iin_2n_na = $&iin_2n_na"

* 5 NA
alterparam iin=5n
reset
tran 5n 1.55m 0 100n uic
wrdata transfer_5n.txt v(spike) v(vdd)
meas tran iin_5n avg i(viin) from=400u to=1.55m
let iin_5n_na = iin_5n*1e9
echo "iin_5n_na = $&iin_5n_na"

* 10 NA
alterparam iin=10n
reset
tran 5n 720u 0 50n uic
wrdata transfer_10n.txt v(spike) v(vdd)
meas tran iin_10n avg i(viin) from=200u to=720u
let iin_10n_na = iin_10n*1e9
echo "iin_10n_na = $&iin_10n_na"

* 20 NA
alterparam iin=20n
reset
tran 5n 400u 0 20n uic
wrdata transfer_20n.txt v(spike) v(vdd)
meas tran iin_20n avg i(viin) from=150u to=400u
let iin_20n_na = iin_20n*1e9
echo "iin_20n_na = $&iin_20n_na"

* 50 NA
alterparam iin=50n
reset
tran 5n 200u 0 10n uic
wrdata transfer_50n.txt v(spike) v(vdd)
meas tran iin_50n avg i(viin) from=100u to=200u
let iin_50n_na = iin_50n*1e9
echo "iin_50n_na = $&iin_50n_na"

* 100 NA
alterparam iin=100n
reset
tran 5n 140u 0 5n uic
wrdata transfer_100n.txt v(spike) v(vdd)
meas tran iin_100n avg i(viin) from=80u to=140u
let iin_100n_na = iin_100n*1e9
echo "iin_100n_na = $&iin_100n_na"

.endc
.end
