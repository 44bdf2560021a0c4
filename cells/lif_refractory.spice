.subckt lif_refractory FIRE MEM IREF SPIKE VDD VSS

* FIRE BUFFER
XNFIREB fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, keeps the load on FIRE small
XPFIREB fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width
XNFIREBUF fire_buf fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPFIREBUF fire_buf fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width

* TIMING NODE
* Idle at VDD. The precharge needs both FIRE and q low, so after a pulse the timer re-arms only
* once FIRE has fallen, and a FIRE held high cannot start a second pulse.
XPTIMEF time_mid fire_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; recharges the node in a few ns
XPTIMEQ timing q time_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; series with the above
XCTIME timing VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; smallest MIM, 9.2 fF of the about 15 fF on the node

* DISCHARGE, 5.5 X IREF
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 60 nA/um, gm/ID 20, about 0.58 V; 3.4 um2, 6% sigma of t_ref with the units; more area slows the IREF line at power-up
XNUNIT1 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=8 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; 1.38 copies of the diode, 34.5 nA
XNUNIT2 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=8 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; 1.38 copies of the diode, 34.5 nA
XNUNIT3 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=8 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; 1.38 copies of the diode, 34.5 nA
XNUNIT4 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=8 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; 1.38 copies of the diode, 34.5 nA

* STEERING
* The units run all the time and their 138 nA is steered to VDD between pulses. Switching them on
* and off moved their channel charge onto the IREF line and the timing node, which doubled the
* discharge current at the start of each pulse and made t_ref hang on the line's capacitance.
XNSTEERF timing fire_buf sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch
XNSTEERQ timing q sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch
XNSTEERIDLE VDD spike_b sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds the unit drains near 1 V while idle

* FLUSH
* Once the node passes the trip point it is pulled to VSS while the pulse or FIRE lasts, so the
* expiry is one clean edge. The path opens when both are low, so it never fights the precharge.
XNFLUSH timing expired flush_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch
XNFLUSHF flush_mid fire_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch
XNFLUSHQ flush_mid q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch

* EXPIRY SENSE
* Strong PMOS against a long NMOS put the trip point near 0.9 V at every corner. The shorter
* ramp at ff_hot, where the discharge is fastest, keeps t_ref within 11% over the corners.
XNSENSE expired timing VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, sets the trip point with the PMOS
XPSENSE1 sense_mid1 timing VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; strong stack
XPSENSE2 expired timing sense_mid1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; strong stack

* ARMED
XNARM armed expired VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPARM armed expired VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width

* LATCH
* qb is pulled low to set and to hold, always through a copy of the IREF diode. Without IREF it has
* no pull-down at all, so the latch cannot power up set or be set by an early FIRE, whatever the
* ramp. A FIRE that comes before IREF waits, and gives a whole pulse once IREF flows. Note that a
* bias sink that is off still leaks 0.2 to 0.3 V onto the IREF line at ff_hot, and a FIRE held high
* for microseconds then sets the latch.
XPCLEAR qb armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; clears the latch once the timer expires
XPSET latch_mid fire_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds qb high while idle
XPHOLD qb q latch_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; series with the above
XNARMED qb armed latch_arm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set and hold only while armed
XNSET latch_arm fire_buf latch_en VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set
XNHOLD latch_arm q latch_en VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; hold
XNENABLE latch_en IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 0.4 to 1 uA once IREF is up, sets in 1 to 4 ns; its drain takes a third of qb's charge when FIRE turns on with no IREF
XNQ q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPQ q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width

* SPIKE BUFFER
XNBUF spike_b q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPBUF spike_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width
XNOUT SPIKE spike_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives inv_1, 20 fF and the reset gate
XPOUT SPIKE spike_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives about 40 fF

* MEMBRANE RESET
* While the timer is empty, FIRE also holds MEM at VSS. A FIRE that outlasts the pulse then keeps
* the membrane reset until the comparator lets go, instead of leaving MEM to run up under a FIRE
* that never falls, with no pulse to come until it does. At a crossing the timer is armed and this
* path is off, so the reset starts with SPIKE as before.
XNRESET MEM SPIKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; W/L = 1, about 10 ns on 1.6 pF; about 1 pA off at ff_hot
XNRESETF MEM FIRE reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as XNRESET
XNRESETE reset_mid expired VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as XNRESET

* TIES
* The nets that idle high are tied to VDD by small MIMs, so that a fast supply ramp carries them
* up with it instead of leaving them to the few fF of wiring towards the low nets beside them.
XCQB qb VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; smallest MIM, 9 fF
XCSPIKEB spike_b VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 37 fF, outweighs the SPIKE output gates
XCFIREB fire_b VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; smallest MIM, 9 fF
.ends lif_refractory
