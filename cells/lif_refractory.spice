.subckt lif_refractory FIRE MEM IREF SPIKE VDD VSS

* FIRE INPUT
XNFIREB fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPFIREB fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width for a mid-supply trip

* SET
* FIRE holds the timing node at VDD, so the ramp starts when the comparator lets go after the reset.
XPSET timing fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; charges the node in about a ns

* TIMING NODE
XCTIME timing VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; smallest MIM, 9.2 fF of the about 15 fF on the node

* DISCHARGE, 4 x IREF DURING THE PULSE
* No switch is needed. Between pulses the keeper holds the timing node at VSS, so the units carry
* no current, and their sources stay on VSS, so the set kicks the IREF line only through the
* unit drains. The kick still lifts the line by tens of mV and speeds the start of the ramp. A
* 50 fF bypass cuts it to about a third and still lets IREF charge the line within the supply ramp.
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 60 nA/um, gm/ID 21; t_ref needs no matching
XNUNIT1 timing IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy of the diode, 25 nA
XNUNIT2 timing IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy of the diode, 25 nA
XNUNIT3 timing IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy of the diode, 25 nA
XNUNIT4 timing IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy of the diode, 25 nA
XCREF IREF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  ; 50 fF

* KEEPER
* Once the pulse ends, this holds the timing node at VSS, so the end of the pulse is a fast edge
* and the node does not float near the trip point between spikes.
XNKEEP timing spike_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch

* SPIKE BUFFER
* SPIKE is high while the timing node is above the trip point or FIRE is still high. A comparator
* that recovers late therefore stretches the pulse instead of starting a second one.
* The strong NMOS and weak PMOS on the timing input put its trip point near 0.5 V, so the ramp
* spans most of VDD, and the weak PMOS limits the crowbar current while the node ramps.
XNNORT spike_b timing VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; strong, sets the trip point
XNNORF spike_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPNORF nor_mid FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; series with the timing input
XPNORT spike_b timing nor_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, limits the crowbar current
XNOUT SPIKE spike_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives inv_1, 20 fF and the reset gate
XPOUT SPIKE spike_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives about 40 fF

* MEMBRANE RESET
XNRESET MEM SPIKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; W/L = 1, a few kOhm on, about 10 ns on 1.6 pF; small channel charge on MEM; about 1 pA off at ff_hot

* WIRE LOADS
Cw_fire_b fire_b VSS 1f  ; estimated wire load
Cw_nor_mid nor_mid VSS 0.5f  ; estimated wire load
Cw_timing timing VSS 1f  ; estimated wire load
Cw_spike_b spike_b VSS 1f  ; estimated wire load
.ends lif_refractory
