lif_bias output currents, saturation margins, supply step and start-up

* SUPPLY
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vidd vdd vdd_block 0

* BIAS SINK
* It turns on with the supply and cannot pull the pin below VSS, as on the chip.
Vibias ibias ibias_sink 0
Bbias ibias_sink 0 I = 100n * min(max(v(vdd)/1.5, 0), 1) * (1 - exp(-max(v(ibias_sink), 0)/0.01))

Xdut ibias ith itail icmp iref ilk vbc vdd_block 0 lif_bias

* LOADS
* ITAIL is held 0.35 V below VDD, the least the comparator tail leaves at ss_cold, at every corner.
Vith ith ith_load 0
Rth ith_load 0 3meg
Vitail itail tail_node 0
Vtail_vsd vdd tail_node 0.35
Vicmp icmp cmp_node 0
Ecmp cmp_node 0 vdd 0 0.5
Viref iref ref_node 0
Xref_diode ref_node ref_node 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vilk ilk leak_node 0
Xleak_diode leak_node leak_node 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvbc vbc 0 5f

.control
set noaskquit

* START-UP
tran 20n 60u 0 20n
wrdata startup.txt v(vdd) v(ibias) v(vbc) i(vith)
let ith_tran = i(vith)
let ith_final = mean(ith_tran[length(ith_tran)-50, length(ith_tran)-1])
let ith_out = abs(ith_tran - ith_final) gt 0.05*ith_final
let settle_ith_us = 1e6*vecmax(ith_out*time)
let vbc_final = mean(v(vbc)[length(time)-50, length(time)-1])
let vbc_out = abs(v(vbc) - vbc_final) gt 0.01
let settle_vbc_us = 1e6*vecmax(vbc_out*time)
let ith_final_na = 1e9*ith_final

* IREF must flow before VBC falls and opens the cascoded outputs.
let iref_tran = i(viref)
let iref_final = mean(iref_tran[length(iref_tran)-50, length(iref_tran)-1])
let iref_half_us = 1e6*vecmin(time + (iref_tran lt 0.5*iref_final))
let vbc_open = v(vdd) - v(vbc)
let vbc_open_final = mean(vbc_open[length(time)-50, length(time)-1])
let vbc_half_us = 1e6*vecmin(time + (vbc_open lt 0.5*vbc_open_final))
print settle_ith_us settle_vbc_us ith_final_na iref_half_us vbc_half_us

* OPERATING POINT
op
let ith_na = i(vith)*1e9
let itail_na = i(vitail)*1e9
let icmp_na = i(vicmp)*1e9
let iref_na = i(viref)*1e9
let ilk_na = i(vilk)*1e9
let ibias_na = i(vibias)*1e9
let idd_na = i(vidd)*1e9
let vbp_v = v(ibias)
let vsg_bp_v = v(vdd) - v(ibias)
let vbc_v = v(vbc)
let vdd_minus_vbc_v = v(vdd) - v(vbc)
let vth_v = v(ith)
print ith_na itail_na icmp_na iref_na ilk_na ibias_na idd_na
print vbp_v vsg_bp_v vbc_v vdd_minus_vbc_v vth_v

* SATURATION MARGINS
* A mirror unit is two 0.42/17 segments in series, because the kit's pfet bins end at L = 20.2 um.
* The stack leaves saturation when its total |VDS| falls to the vdsat of one 0.42/34 device at the
* same VSG. The bottom segment has that VSG and no body bias, and long-channel vdsat hardly depends
* on L, so its vdsat stands in for the 0.42/34 device. The top segment's own margin (_top) is
* printed beside each stack as a cross-check. The bottom segment itself is in triode by design.
let vdsat_unit = abs(@m.xdut.xpth1s.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_unit_mv = 1000*vdsat_unit
let margin_diode_mv = 1000*(abs(@m.xdut.xpdiode1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpdiode1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_ith_mirror_mv = 1000*(abs(@m.xdut.xpth1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpth1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_ith_mirror_top_mv = 1000*(abs(@m.xdut.xpth1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpth1d.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_iref_mirror_mv = 1000*(abs(@m.xdut.xpref1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpref1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_iref_mirror_top_mv = 1000*(abs(@m.xdut.xpref1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpref1d.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_ilk_mirror_mv = 1000*(abs(@m.xdut.xpleak1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpleak1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_ilk_mirror_top_mv = 1000*(abs(@m.xdut.xpleak1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpleak1d.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_itail_mv = 1000*(abs(@m.xdut.xptail1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xptail1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_itail_top_mv = 1000*(abs(@m.xdut.xptail1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xptail1d.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_icmp_mv = 1000*(abs(@m.xdut.xpcmp1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpcmp1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_icmp_top_mv = 1000*(abs(@m.xdut.xpcmp1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpcmp1d.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_feed_mv = 1000*(abs(@m.xdut.xpfeed1d.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpfeed1s.msky130_fd_pr__pfet_01v8[vds]) - vdsat_unit)
let margin_ith_cascode_mv = 1000*(abs(@m.xdut.xpthc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpthc.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_ilk_cascode_mv = 1000*(abs(@m.xdut.xpleakc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpleakc.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_vbc_sink_mv = 1000*(@m.xdut.xnsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xnsink1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_vbc_stack_top_mv = 1000*(abs(@m.xdut.xpvbcs2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpvbcs2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_vbc_replica_mv = 1000*(abs(@m.xdut.xpvbcd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpvbcd.msky130_fd_pr__pfet_01v8[vdsat]))
print vdsat_unit_mv margin_diode_mv margin_feed_mv
print margin_ith_mirror_mv margin_ith_mirror_top_mv margin_ith_cascode_mv
print margin_iref_mirror_mv margin_iref_mirror_top_mv
print margin_ilk_mirror_mv margin_ilk_mirror_top_mv margin_ilk_cascode_mv
print margin_itail_mv margin_itail_top_mv margin_icmp_mv margin_icmp_top_mv
print margin_vbc_sink_mv margin_vbc_replica_mv margin_vbc_stack_top_mv
let vsd_vbc_stack_v = abs(@m.xdut.xpvbcs1.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xdut.xpvbcs2.msky130_fd_pr__pfet_01v8[vds])
let vsg_vbc_replica_v = abs(@m.xdut.xpvbcd.msky130_fd_pr__pfet_01v8[vgs])
let vsg_ith_cascode_v = abs(@m.xdut.xpthc.msky130_fd_pr__pfet_01v8[vgs])
let vth_ith_cascode_v = abs(@m.xdut.xpthc.msky130_fd_pr__pfet_01v8[vth])
let vdsat_vbc_sink_mv = 1000*@m.xdut.xnsink1.msky130_fd_pr__nfet_01v8[vdsat]
print vsd_vbc_stack_v vsg_vbc_replica_v vsg_ith_cascode_v vth_ith_cascode_v vdsat_vbc_sink_mv

* SUPPLY STEP
alter vsupply dc = 1.62
op
let ith_low = i(vith)
let itail_low = i(vitail)
let icmp_low = i(vicmp)
let iref_low = i(viref)
let ilk_low = i(vilk)
alter vsupply dc = 1.98
op
* Each op makes a new plot; the 1.62 V currents are read back from the plot before.
let ith_step_pct = 100*(i(vith) - op2.ith_low)/op2.ith_low
let itail_step_pct = 100*(i(vitail) - op2.itail_low)/op2.itail_low
let icmp_step_pct = 100*(i(vicmp) - op2.icmp_low)/op2.icmp_low
let iref_step_pct = 100*(i(viref) - op2.iref_low)/op2.iref_low
let ilk_step_pct = 100*(i(vilk) - op2.ilk_low)/op2.ilk_low
print ith_step_pct itail_step_pct icmp_step_pct iref_step_pct ilk_step_pct

.endc
.end
