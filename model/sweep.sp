LIF channel model at one input current and leak code
.param iin=20n lk0=1 lk1=0 lk2=0 ibias=100n tramp=10u

* SUPPLY, BIAS SINK AND INPUT
* As in the channel benches, but the leak pins follow the code and SPIKE drives 22 fF alone,
* because the kit's inverter would load the kit's models into every run.
Vsupply vsrc 0 pwl(0 0 {tramp} {vdd})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0
Bin 0 iin_src I = {iin} * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(vdd) - v(iin_src), 0)/0.02))
Rin iin_src 0 100G
Viin iin_src iin 0
Cin iin 0 0.5p
Bbias ibias_src 0 I = {ibias} * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(ibias_src), 0)/0.02))
Rbias ibias_src 0 100G
Vibias ibias ibias_src 0
Cbias ibias 0 0.5p

* LEAK CODE
Blk0 lk0_src 0 V = {lk0} * v(vdd)
Blk1 lk1_src 0 V = {lk1} * v(vdd)
Blk2 lk2_src 0 V = {lk2} * v(vdd)
Rlk0 lk0_src lk0 1k
Rlk1 lk1_src lk1 1k
Rlk2 lk2_src lk2 1k

Xdut iin ibias lk0 lk1 lk2 spike vdd_ip 0 lif_channel
Cload spike 0 22f
