.subckt lif_bias IBIAS ITH ITAIL ICMP IREF ILK VBC VDD VSS

* INPUT DIODE, 4 UNITS
* A unit is two 0.42/17 segments in series, which act as one 0.42/34 device, because the kit's pfet
* bins end at L = 20.2 um. At 25 nA the unit runs at 2.0 uA/sq, gm/ID 7.7 and IC 15.
XPDIODE1S diode_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit source half, 57 um2 a side for 0.85% against ITH
XPDIODE1D IBIAS IBIAS diode_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPDIODE2S diode_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit source half, 57 um2 a side for 0.85% against ITH
XPDIODE2D IBIAS IBIAS diode_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPDIODE3S diode_s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit source half, 57 um2 a side for 0.85% against ITH
XPDIODE3D IBIAS IBIAS diode_s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPDIODE4S diode_s4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit source half, 57 um2 a side for 0.85% against ITH
XPDIODE4D IBIAS IBIAS diode_s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half

* ITH, 4 UNITS AND CASCODE
XPTH1S th_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 57 um2 a side, sigma(dVT) 1.1 mV
XPTH1D th_mirror IBIAS th_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTH2S th_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 57 um2 a side, sigma(dVT) 1.1 mV
XPTH2D th_mirror IBIAS th_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTH3S th_s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 57 um2 a side, sigma(dVT) 1.1 mV
XPTH3D th_mirror IBIAS th_s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTH4S th_s4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 57 um2 a side, sigma(dVT) 1.1 mV
XPTH4D th_mirror IBIAS th_s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTHC ITH VBC th_mirror VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode 8.3 nA/um, gm/ID 18, matches the replica

* ITAIL, 8 UNITS
XPTAIL1S tail_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL1D ITAIL IBIAS tail_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL2S tail_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL2D ITAIL IBIAS tail_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL3S tail_s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL3D ITAIL IBIAS tail_s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL4S tail_s4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL4D ITAIL IBIAS tail_s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL5S tail_s5 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL5D ITAIL IBIAS tail_s5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL6S tail_s6 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL6D ITAIL IBIAS tail_s6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL7S tail_s7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL7D ITAIL IBIAS tail_s7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPTAIL8S tail_s8 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 8 to the diode
XPTAIL8D ITAIL IBIAS tail_s8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half

* ICMP, 1 UNIT
XPCMP1S cmp_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; ratio 1 to the diode
XPCMP1D ICMP IBIAS cmp_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half

* IREF, 1 UNIT
* Not cascoded, so it flows as soon as VBP is up and the refractory timer is biased before VBC
* releases the synapse at power-up. It reaches neither MEM nor VTH.
XPREF1S ref_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 14 um2 against 57, sigma(dVT) 1.7 mV
XPREF1D IREF IBIAS ref_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half

* ILK, 1 UNIT AND CASCODE
XPLEAK1S leak_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 14 um2 against 57, sigma(dVT) 1.7 mV
XPLEAK1D leak_mirror IBIAS leak_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XPLEAKC ILK VBC leak_mirror VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; cascode 8.3 nA/um, gm/ID 18

* VBC BRANCH
* VBC sits near VDD until the sink turns on with VBP, and the output mirrors sit in triode until it
* falls. Their channel charge then kicks VBP and sets the start-up time, so the branch runs at 75 nA
* from a 25 nA feed and the cascodes run at 8.3 nA/um to keep the VBC capacitance small.
* The stack's top segment may sit at the edge of saturation. It only sets VDD - VBC.
XPFEED1S feed_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit, gm/ID 7.7; 25 nA feed
XPFEED1D vbn IBIAS feed_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit drain half
XNDIODE vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; 50 nA/um, gm/ID 20, IC 0.45
XNSINK1 VBC vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; copy of XNDIODE, vdsat near 70 mV
XNSINK2 VBC vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; copy of XNDIODE
XNSINK3 VBC vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; copy of XNDIODE
XPVBCS1 vbc_s1 VBC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; stack 0.42/34 at 75 nA: 6.1 uA/sq, gm/ID 4.5, IC 44
XPVBCS2 vbc_stack VBC vbc_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; stack drain half
XPVBCD VBC VBC vbc_stack VDD sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; replica of the cascodes at 8.3 nA/um

* VBP BYPASS
* The array's own gate capacitance, about 2 pF in inversion, already ties VBP to VDD. The MIM
* (bottom plate on VDD) is kept at 8 x 8 um, about 0.13 pF, for the start-up time.
XCBYP IBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; 2.0 fF/um2, 0.13 pF
.ends lif_bias
