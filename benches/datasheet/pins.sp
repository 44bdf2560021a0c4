LIF channel pin voltages: IIN over 0.5 to 200 nA, IBIAS and VTH against the bias current
.param iin=0.5n ibias=100n tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(iin) v(ibias) v(vdd) v(xdut.ith) i(viin) i(vibias)

* The input diode carries about 2 pF with the pin, so at 0.5 nA it would take milliseconds to
* charge from VSS. It starts above every final value instead and falls onto it within a few
* time constants of C nU_T / I_IN, which is 0.15 ms at 0.5 nA.
.ic v(iin)=0.75

.control
set noaskquit

* 0.5 NA, BIAS 100 NA
* Below the 1 nA leak, so the channel stays idle and VTH is read at rest.
tran 10n 1.5m 0 1u uic
meas tran vin_early avg v(iin) from=0.9m to=1.0m
meas tran vin_0p5n avg v(iin) from=1.4m to=1.5m
meas tran vth_100n avg v(xdut.ith) from=1.4m to=1.5m
meas tran vbias_100n avg v(ibias) from=1.4m to=1.5m
meas tran supply avg v(vdd) from=1.4m to=1.5m
meas tran iin_0p5n avg i(viin) from=1.4m to=1.5m
let iin_0p5n_v = vin_0p5n
let iin_0p5n_drift_mv = (vin_0p5n - vin_early) * 1000
let iin_0p5n_na = iin_0p5n * 1e9
let vth_mv = vth_100n * 1000
let ibias_pin_v = vbias_100n
let ibias_headroom_v = supply - vbias_100n
echo "iin_0p5n_v = $&iin_0p5n_v"
echo "iin_0p5n_drift_mv = $&iin_0p5n_drift_mv"
echo "iin_0p5n_na = $&iin_0p5n_na"
echo "vth_mv = $&vth_mv"
echo "ibias_pin_v = $&ibias_pin_v"
echo "ibias_headroom_v = $&ibias_headroom_v"

* 2 NA
alterparam iin=2n
reset
tran 10n 500u 0 200n uic
meas tran vin_2n avg v(iin) from=450u to=500u
meas tran iin_2n avg i(viin) from=450u to=500u
let iin_2n_v = vin_2n
let iin_2n_na = iin_2n * 1e9
echo "iin_2n_v = $&iin_2n_v"
echo "iin_2n_na = $&iin_2n_na"

* 20 NA
alterparam iin=20n
reset
tran 10n 100u 0 20n uic
meas tran vin_20n avg v(iin) from=80u to=100u
meas tran iin_20n avg i(viin) from=80u to=100u
let iin_20n_v = vin_20n
let iin_20n_na = iin_20n * 1e9
echo "iin_20n_v = $&iin_20n_v"
echo "iin_20n_na = $&iin_20n_na"

* 200 NA
alterparam iin=200n
reset
tran 10n 60u 0 10n uic
meas tran vin_200n avg v(iin) from=45u to=60u
meas tran iin_200n avg i(viin) from=45u to=60u
let iin_200n_v = vin_200n
let iin_200n_na = iin_200n * 1e9
echo "iin_200n_v = $&iin_200n_v"
echo "iin_200n_na = $&iin_200n_na"

* BIAS 90 AND 110 NA
* VTH is ITH R_th and ITH mirrors the pin, so these two runs give the share of a bias error that
* reaches the threshold, and so the rate.
alterparam iin=0.5n
alterparam ibias=90n
reset
tran 10n 100u 0 1u uic
meas tran vth_90n avg v(xdut.ith) from=90u to=100u
meas tran vbias_90n avg v(ibias) from=90u to=100u
let vth_90n_mv = vth_90n * 1000
let ibias_pin_90n_v = vbias_90n
echo "vth_90n_mv = $&vth_90n_mv"
echo "ibias_pin_90n_v = $&ibias_pin_90n_v"

alterparam ibias=110n
reset
tran 10n 100u 0 1u uic
meas tran vth_110n avg v(xdut.ith) from=90u to=100u
meas tran vbias_110n avg v(ibias) from=90u to=100u
let vth_110n_mv = vth_110n * 1000
let ibias_pin_110n_v = vbias_110n
echo "vth_110n_mv = $&vth_110n_mv"
echo "ibias_pin_110n_v = $&ibias_pin_110n_v"
.endc
.end
