LIF channel leak against the code, lif_membrane fed from lif_bias

* SUPPLY
Vsupply vdd 0 dc {vdd}

* BIAS SINK
Ibias ibias 0 dc 100n
Rbias ibias 0 100G

* BLOCKS
* The comparator loads ITH, ITAIL and ICMP as in the channel and gives VTH. Its MEM input is held
* at VSS, so it stays idle.
Xbias ibias ith itail icmp iref ilk vbc vdd 0 lif_bias
Xmembrane mem ilk lk0 lk1 lk2 0 lif_membrane
Xcomparator cmp_mem ith itail icmp fire vdd 0 lif_comparator
Xref_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vcmp_mem cmp_mem 0 0

* MEMBRANE AND CODE
Vmem mem 0 dc 0.3
Vlk0 lk0 0 dc 0
Vlk1 lk1 0 dc 0
Vlk2 lk2 0 dc 0

.control
set noaskquit

* THRESHOLD
* Values that later analyses use are kept as variables, because each op starts a new plot.
op
let vth_mv = v(ith) * 1000
echo "vth_mv = $&vth_mv"
let vth = v(ith)
let half = v(ith) / 2
let supply = v(vdd)
set vth_value = "$&vth"
set half_value = "$&half"
set supply_value = "$&supply"

* LEAK AT VTH AND AT HALF OF IT
* i(vmem) is the current the legs draw from the held membrane.
foreach code 0 1 2 3 4 5 6 7
  let level2 = $supply_value * floor($code / 4)
  let level1 = $supply_value * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = $supply_value * ($code - 2 * floor($code / 2))
  alter vlk0 dc = $&level0
  alter vlk1 dc = $&level1
  alter vlk2 dc = $&level2
  alter vmem dc = $vth_value
  op
  let leak = -i(vmem) * 1e9
  echo "leak_vth_na_$code = $&leak"
  alter vmem dc = $half_value
  op
  let leak = -i(vmem) * 1e9
  echo "leak_half_na_$code = $&leak"
end
.endc
.end
