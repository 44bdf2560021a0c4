LIF channel rate at 20 nA with a bias sink referenced to res_xhigh_po
.param iin=20n ibias=0 tramp=10u vstart={vdd} vend={vdd} tstep=1 rip=0 rip_period=100n rip_delay=1
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/cells/lif_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(spike) v(vdd) i(viin) i(vibias) v(xdut.ith)
.tran 5n 400u 0 20n uic

* RESISTOR-REFERENCED SINK
* The fixture's own sink is set to zero. This one draws 0.3 V over ten segments like those of R_th,
* so the bias follows the resistor corner and V_TH does not.
Vref ref_top 0 0.3
Vsense ref_top ref0 0
XREF1 ref0 ref1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF2 ref1 ref2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF3 ref2 ref3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF4 ref3 ref4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF5 ref4 ref5 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF6 ref5 ref6 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF7 ref6 ref7 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF8 ref7 ref8 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF9 ref8 ref9 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XREF10 ref9 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
Bref ibias_src 0 I = i(vsense) * min(max(v(vsrc)/1.2, 0), 1) * (1 - exp(-max(v(ibias_src), 0)/0.02))

.control
set wr_singlescale
set wr_vecnames
run
wrdata rate.txt v(spike) v(vdd)
meas tran ibias_avg avg i(vibias) from=150u to=400u
meas tran vth_avg avg v(xdut.ith) from=150u to=400u
let ibias_na = ibias_avg*1e9
let vth_mv = vth_avg*1e3
print ibias_na vth_mv
.endc
.end
