lif_synapse gain and saturation margins, lif_membrane leak, fed from lif_bias

* SUPPLY
Vsupply vdd 0 dc {vdd}
Vidd vdd vdd_block 0

* BIAS SINK
* It turns on with the supply and cannot pull the pin below VSS, as on the chip.
Bbias ibias 0 I = 100n * min(max(v(vdd)/1.5, 0), 1) * (1 - exp(-max(v(ibias), 0)/0.01))

* BLOCKS
Xbias ibias ith itail icmp iref ilk vbc vdd_block 0 lif_bias
Xdut iin mem vbc vdd_block 0 lif_synapse
Xmembrane leak_mem ilk lk0 lk1 lk2 0 lif_membrane

* BIAS LOADS
Rth ith 0 3meg
Etail itail tail_offset vdd 0 1
Vtail_offset tail_offset 0 {vdd < 1.7 ? -0.75 : -0.65}
Ecmp icmp 0 vdd 0 0.5
Xref_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvbc vbc 0 5f
Cilk ilk 0 5f

* INPUT AND MEMBRANE
Iin 0 iin dc 20n
Vmem mem 0 0.3
Vleak leak_mem 0 0.3

* LEAK CODE
Elk0 lk0 0 vdd 0 1
Elk1 lk1 0 vdd 0 0
Elk2 lk2 0 vdd 0 0

.control
set noaskquit

* BIAS POINT
op
let vbc_v = v(vbc)
let vdd_minus_vbc_v = v(vdd) - v(vbc)
let vilk_v = v(ilk)
print vbc_v vdd_minus_vbc_v vilk_v
set smallest = 1e6

* GAIN AND MARGINS OVER THE INPUT RANGE
* A margin is |VDS| - |VDSAT|. The self-cascode bottom finger sits near 4 UT by design and is printed
* for the record but left out of margin_min_mv, which covers the saturated devices only.
foreach tag 500p 2n 5n 20n 50n 100n 200n
  alter iin dc = $tag
  op
  let gain = i(vmem)/$tag
  let viin = v(iin)
  echo "gain_$tag = $&gain"
  echo "viin_v_$tag = $&viin"
  let margin = 1000*(abs(@m.xdut.xncopyc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xncopyc.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_ncopy_top_mv_$tag = $&margin"
  if margin < $smallest
    set smallest = "$&margin"
  end
  let margin = 1000*(abs(@m.xdut.xncopy1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xncopy1.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_ncopy_bottom_mv_$tag = $&margin"
  let margin = 1000*(abs(@m.xdut.xpdiode1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpdiode1.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_pdiode_mv_$tag = $&margin"
  if margin < $smallest
    set smallest = "$&margin"
  end
  let margin = 1000*(abs(@m.xdut.xpdcasc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpdcasc.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_pdiode_cascode_mv_$tag = $&margin"
  if margin < $smallest
    set smallest = "$&margin"
  end
  let margin = 1000*(abs(@m.xdut.xpout1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpout1.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_pout_mv_$tag = $&margin"
  if margin < $smallest
    set smallest = "$&margin"
  end
  let margin = 1000*(abs(@m.xdut.xpocasc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpocasc.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_pout_cascode_mv_$tag = $&margin"
  if margin < $smallest
    set smallest = "$&margin"
  end
end
echo "margin_min_mv = $smallest"

* LEAK, CODE 1
alter vleak dc = 0.1
op
let leak = -i(vleak)*1e9
set leak_low = "$&leak"
echo "leak1_na_at_100mv = $&leak"
alter vleak dc = 0.3
op
let leak = -i(vleak)*1e9
set leak_mid = "$&leak"
echo "leak1_na_at_300mv = $&leak"
alter vleak dc = 0.35
op
let leak = -i(vleak)*1e9
let flat = 100*(leak - $leak_low)/$leak_mid
echo "leak1_na_at_350mv = $&leak"
echo "leak1_change_pct = $&flat"

* LEAK, CODE 7
alter elk1 gain = 1
alter elk2 gain = 1
alter vleak dc = 0.1
op
let leak = -i(vleak)*1e9
set leak_low = "$&leak"
echo "leak7_na_at_100mv = $&leak"
alter vleak dc = 0.3
op
let leak = -i(vleak)*1e9
set leak_mid = "$&leak"
echo "leak7_na_at_300mv = $&leak"
alter vleak dc = 0.35
op
let leak = -i(vleak)*1e9
let flat = 100*(leak - $leak_low)/$leak_mid
echo "leak7_na_at_350mv = $&leak"
echo "leak7_change_pct = $&flat"

.endc
.end
