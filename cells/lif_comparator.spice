.subckt lif_comparator MEM ITH ITAIL ICMP FIRE VDD VSS

* THRESHOLD
* Ten 0.35/40.7 segments, about 150 effective squares each once the narrow-width correction of the
* card is applied, 3.0 MOhm in all at 2 kOhm/sq.
XRTH1 ITH rth1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; 300 kOhm a segment
XRTH2 rth1 rth2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH3 rth2 rth3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH4 rth3 rth4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH5 rth4 rth5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH6 rth5 rth6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH7 rth6 rth7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH8 rth7 rth8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH9 rth8 rth9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment
XRTH10 rth9 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  ; segment

* THRESHOLD FILTER
* Each reset pulls about 3.7 fC from VTH through the pair, and the charge comes back while MEM
* ramps up again. Two 25 um squares keep VTH at the crossing within 1 mV of idle from 2 to
* 200 nA, and R_th C_TH stays near 8 us at tt for the start-up.
XCTH1 ITH VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25  ; 1.27 pF
XCTH2 ITH VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25  ; 1.27 pF

* INPUT PAIR
* Own n-well tied to the common source, so the pair sees no body effect. Two fingers a side for
* an interdigitated layout. 200 nA of tail sets the slope the first stage can follow.
XPMEMA mem_drain MEM ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 6.3 nA/um at the crossing, gm/ID 19; 8 um2 a side, 2.9 mV pair offset
XPMEMB mem_drain MEM ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; finger of the MEM side
XPTHA th_drain ITH ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to the MEM side
XPTHB th_drain ITH ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matched to the MEM side

* CASCODES
* Gates on VSS, each in its own well tied to its source. With both inputs near VSS (VTH at
* power-up) the pair runs in triode under the cascodes and they set the split. The VTH side is
* half as wide, so there the MEM side wins and the comparator reads idle. Near the crossing the
* pair is saturated and the cascodes do not set the current.
XPCASMEM mem_out VSS mem_drain mem_drain sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 25 nA/um at the crossing, gm/ID 17
XPCASTH th_diode VSS th_drain th_drain sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 50 nA/um, gm/ID 17

* MIRROR LOAD
* The VTH side is the diode and its copy pulls on the MEM side. This mirror is the only one whose
* mismatch reaches the input in full, so it gets the area.
XNLOADD th_diode th_diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 50 nA/um, gm/ID 22; 8 um2, 2.0 mV at the input with its copy
XNLOADO mem_out th_diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matched to the diode

* CLAMP
* While MEM is below VTH the clamp takes the surplus of the MEM side, so mem_out never saturates
* and has only tens of mV to move once the currents cross. Its copies sink the gain node.
* Their mismatch only moves the small surplus at which the stage trips.
XNCLAMP mem_out mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 460 nA/um at idle, gm/ID 20
XNGAIN1 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy of the clamp, 8 in all
XNGAIN2 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy
XNGAIN3 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy
XNGAIN4 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy
XNGAIN5 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy
XNGAIN6 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy
XNGAIN7 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy
XNGAIN8 gain mem_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy

* PULL-UP
* The gain node is pulled up by a copy of the VTH-side current, so it can only read fire once the
* first stage carries current. With the tail not yet charged at power-up there is no pull-up at
* all. The trip sits where eight clamp copies match this pull-up, about 4 mV below balance.
XNPULL pull_gate th_diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of the load diode
XPPULLD pull_gate pull_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 120 nA/um at the crossing, gm/ID 16
XPPULL gain pull_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; matched to the diode
* The gate line is bypassed to its own rail, so during a fast supply ramp it rises with VDD and
* the copy stays off until the diode carries current.
XCPULL VDD pull_gate sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; 9 fF, smallest MIM

* IDLE SINK
* ICMP feeds a diode whose quarter copy holds the gain node at VSS while nothing else does
* (supply ramp, tail still charging).
XNCMPD1 ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 15 nA/um, gm/ID 23
XNCMPD2 ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; diode unit
XNCMPD3 ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; diode unit
XNCMPD4 ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; diode unit
XNSINK gain ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 6 nA, a quarter of ICMP

* INVERTER CHAIN
* While VDD is still below the thresholds no device conducts and the nodes sit where their
* capacitance puts them. idle is tied to VDD and FIRE to VSS by small MIMs, so both power up in
* the idle state. FIRE alone would follow VDD through the PMOS gates of the refractory.
XNINV1 idle gain VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; strong, trip 0.64 to 0.71 V so the gain node swings less
XPINV1 idle gain VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak
XCIDLE VDD idle sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; 9 fF, smallest MIM
XNINV2 FIRE idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; holds FIRE low at low supply
XPINV2 FIRE idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives the FIRE wire, 32 fF and two gates
XCFIRE FIRE VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF

* BIAS HOLD-OFF
* After a fast supply ramp, or a bias sink that turns on late, the IBIAS line needs 10 to 12 us to
* come down, and IREF, which sets the width of a spike, is short for that long. hold keeps the gain
* node at VSS until a copy of ICMP has pulled it down from VDD, about 7 us of full ICMP after it
* starts to flow, so the first spike comes with the bias within a few % of its final value. ICMP
* and IREF are single units on the same gate line and rise together. Once the bias is gone, only
* the off leakage of XPHOLDK lifts hold again.
XCHOLD hold VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF, carries hold up with the supply
XNHOLD hold ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit copy of the ICMP diode, 6 nA
XNHOLDG gain hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as a clamp copy; off once hold is down, about 1 pA
XPHOLDK hold VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; off, leaks hold back up without bias
.ends lif_comparator
