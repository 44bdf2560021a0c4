.subckt lif_refractory FIRE MEM IREF SPIKE VDD VSS

* FIRE INPUT
* The pull-down of fire_b goes through a copy of the IREF diode, so FIRE cannot set the latch
* until the timer is biased. A FIRE that comes earlier waits, and gives a whole pulse once IREF flows.
* The enable is kept narrow. When FIRE turns on, fire_b shares its charge with the enable's drain,
* and a wide enable took fire_b low enough to set the latch with no IREF. On the fire_b side
* instead, its drain swung rail to rail and kicked the IREF line.
XNFIREB fire_b FIRE fire_en VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XNENABLE fire_en IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 1 uA once IREF is up, pA without it
XPFIREB fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width
XNFIREBUF fire_buf fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPFIREBUF fire_buf fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width

* TIMING NODE
* Idle at VDD. The precharge needs both fire_buf and q low, so after a pulse the timer re-arms
* only once FIRE has fallen, and a FIRE held high cannot start a second pulse.
XPTIMEF time_mid fire_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; recharges the node in a few ns
XPTIMEQ timing q time_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; series with the above
XCTIME timing VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; smallest MIM, 9.2 fF of the about 15 fF on the node

* DISCHARGE, 4 X IREF
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 30 nA/um, gm/ID 21; 6.7 um2 for 4.6% sigma of t_ref
XNUNIT1 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; unit copy of the diode, 25 nA
XNUNIT2 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; unit copy of the diode, 25 nA
XNUNIT3 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; unit copy of the diode, 25 nA
XNUNIT4 sink IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; unit copy of the diode, 25 nA

* STEERING
* The units run all the time and their 100 nA is steered to VDD between pulses. Switching them on
* and off instead moved their channel charge onto the IREF line and onto the timing node, which
* doubled the discharge current at the start of each pulse and halved t_ref.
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
* The strong NMOS puts the trip point near 0.6 V, referred to VSS. The ramp then starts at VDD and
* spans VDD - 0.6 V, which grows with supply as the MIM shrinks from ss_cold to ff_hot.
* The pull-up is three short PMOS in series rather than one long one, because a long PMOS has a
* threshold near 1 V and could not flag an empty node at power-up.
XNSENSE expired timing VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; sets the trip point and with it t_ref
XPSENSE1 sense_mid1 timing VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak stack, limits the crowbar current
XPSENSE2 sense_mid2 timing sense_mid1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak stack
XPSENSE3 expired timing sense_mid2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak stack

* LATCH
* q is set by fire_b while the timer is armed, holds itself through qb, and is cleared by expired.
* With an empty timing node (power-up) expired is high, which clears q and blocks the set.
XPARMED latch_mid expired VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; set and hold only while armed
XPSET q fire_b latch_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; set
XPHOLD q qb latch_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; hold
XNCLEAR q expired VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; clear
XNIDLEF latch_low fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds q low while idle
XNIDLEQ q qb latch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; series with the above
XNQB qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPQB qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width

* SPIKE BUFFER
XNBUF spike_b q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XPBUF spike_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width
XNOUT SPIKE spike_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives inv_1, 20 fF and the reset gate
XPOUT SPIKE spike_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives about 40 fF

* MEMBRANE RESET
* FIRE also holds MEM at VSS, so a FIRE that outlasts the pulse keeps the membrane reset until the
* comparator lets go instead of letting MEM run up under a FIRE that never fell.
XNRESET MEM SPIKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; W/L = 1, about 10 ns on 1.6 pF; about 1 pA off at ff_hot
XNRESETF MEM FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as XNRESET

* WIRE LOADS
Cw_fire_b fire_b VSS 1f  ; estimated wire load
Cw_fire_en fire_en VSS 0.5f  ; estimated wire load
Cw_fire_buf fire_buf VSS 1f  ; estimated wire load
Cw_time_mid time_mid VSS 0.5f  ; estimated wire load
Cw_timing timing VSS 1f  ; estimated wire load
Cw_sink sink VSS 1f  ; estimated wire load
Cw_flush_mid flush_mid VSS 0.5f  ; estimated wire load
Cw_expired expired VSS 1f  ; estimated wire load
Cw_sense_mid1 sense_mid1 VSS 0.5f  ; estimated wire load
Cw_sense_mid2 sense_mid2 VSS 0.5f  ; estimated wire load
Cw_latch_mid latch_mid VSS 0.5f  ; estimated wire load
Cw_latch_low latch_low VSS 0.5f  ; estimated wire load
Cw_q q VSS 1f  ; estimated wire load
Cw_qb qb VSS 1f  ; estimated wire load
Cw_spike_b spike_b VSS 1f  ; estimated wire load
.ends lif_refractory
