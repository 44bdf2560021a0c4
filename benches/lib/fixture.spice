
* SUPPLY
Vsupply vsrc0 0 pwl(0 0 {tramp} {vstart} {tstep} {vstart} {tstep+1u} {vend})
* The square wave swings rip peak to peak around the supply once it starts at rip_delay.
Vripple vsrc1 vsrc0 pulse(0 {rip} {rip_delay} 1n 1n {rip_period/2-1n} {rip_period})
Vcentre vsrc vsrc1 pwl(0 0 {rip_delay} 0 {rip_delay+1n} {-rip/2})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0

* FRONT END AND BIAS SINK
* Both turn on with the supply and cannot drive their pin outside VSS..VDD, as on the chip.
* Their turn-on factor is whole from 1.2 V up, well below the lowest supply under ripple (1.57 V),
* so they deliver their full current through the ripple and the supply step.
* The ammeters sit before the 0.5 pF, so they carry no displacement current from the ripple
* edges, whose average a gear run reads about 4% high. Once the pin has settled the capacitor takes
* no mean current, and the ammeter reads what the pin receives.
Bin 0 iin_src I = {iin} * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(vdd) - v(iin_src), 0)/0.02))
Rin iin_src 0 100G
Viin iin_src iin 0
Cin iin 0 0.5p
* sink_on turns the sink on late, in 10 ns, as when a channel of the array is enabled. Its
* default lies before the run, so the sink follows the supply.
.param sink_on=-1
Bbias ibias_src 0 I = {ibias} * min(max(v(vsrc)/1.2, 0), 1) * min(max((time - sink_on)/10n, 0), 1)
+ * (1 - exp(-max(v(ibias_src), 0)/0.02))
* The chip's sink has a finite output resistance, and the pin follows VDD (0.36 V over the
* supply range), so the bias and the rate move with it. 2 GOhm is the least that the pin table
* allows, so every bench runs with the worst sink the chip may have.
Rbias ibias_src 0 2G
Vibias ibias ibias_src 0
Cbias ibias 0 0.5p

* CHANNEL
Xdut iin ibias vdd 0 0 spike vdd_ip 0 lif_channel

* SPIKE LOAD
Xload spike 0 0 vdd vdd spike_b sky130_fd_sc_hd__inv_1
Cload spike 0 20f
