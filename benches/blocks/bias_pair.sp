threshold mismatch of nfet_01v8 and pfet_01v8 pairs

* PAIRS, W = L = 2 um
Vdd vdd 0 {vdd}
Vgn gn 0 0.9
Vgp gp 0 {vdd-0.9}
Xn1 vdd gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 vdd gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1 0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save @m.xn1.msky130_fd_pr__nfet_01v8[vth] @m.xn2.msky130_fd_pr__nfet_01v8[vth]
+ @m.xp1.msky130_fd_pr__pfet_01v8[vth] @m.xp2.msky130_fd_pr__pfet_01v8[vth]
.control
op
let dn = 1000 * (@m.xn1.msky130_fd_pr__nfet_01v8[vth] - @m.xn2.msky130_fd_pr__nfet_01v8[vth])
let dp = 1000 * (@m.xp1.msky130_fd_pr__pfet_01v8[vth] - @m.xp2.msky130_fd_pr__pfet_01v8[vth])
echo "dvth_n_mv = $&dn"
echo "dvth_p_mv = $&dp"
.endc
.end
