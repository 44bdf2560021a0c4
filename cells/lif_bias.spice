.subckt lif_bias IBIAS ITH ITAIL ICMP IREF ILK VBC VDD VSS

* INPUT DIODE, 4 UNITS
* A unit is two 0.42/17 segments in series (0.42/34), because the kit's bins stop at L = 20 um and one
* segment would sit near gm/ID = 10. At 25 nA the unit runs at gm/ID 7.8 and IC 15.
XPDIODE1S diode_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit: 2.0 uA/sq, gm/ID 7.8, IC 15; 13 um2 each half-pair
XPDIODE1D IBIAS IBIAS diode_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIODE2S diode_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIODE2D IBIAS IBIAS diode_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIODE3S diode_s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIODE3D IBIAS IBIAS diode_s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIODE4S diode_s4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIODE4D IBIAS IBIAS diode_s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ITH, 4 UNITS AND CASCODE
XPTH1S th_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH1D th_mirror IBIAS th_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH2S th_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH2D th_mirror IBIAS th_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH3S th_s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH3D th_mirror IBIAS th_s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH4S th_s4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTH4D th_mirror IBIAS th_s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTHC ITH VBC th_mirror VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; cascode: 4.2 nA/um, gm/ID about 19

* ITAIL, 4 UNITS
XPTAIL1S tail_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL1D ITAIL IBIAS tail_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL2S tail_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL2D ITAIL IBIAS tail_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL3S tail_s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL3D ITAIL IBIAS tail_s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL4S tail_s4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTAIL4D ITAIL IBIAS tail_s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ICMP, 2 UNITS
XPCMP1S cmp_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCMP1D ICMP IBIAS cmp_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCMP2S cmp_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCMP2D ICMP IBIAS cmp_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IREF AND ILK, 1 UNIT AND CASCODE EACH
XPREF1S ref_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREF1D ref_mirror IBIAS ref_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREFC IREF VBC ref_mirror VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode: 4.2 nA/um
XPLEAK1S leak_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLEAK1D leak_mirror IBIAS leak_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLEAKC ILK VBC leak_mirror VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode: 4.2 nA/um

* VBC BRANCH
XPFEED1S feed_s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFEED1D vbn IBIAS feed_s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFEED2S feed_s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFEED2D vbn IBIAS feed_s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDIODE vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; 100 nA/um, gm/ID about 18, low VDSAT for the sink
XNSINK VBC vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPVBCS1 vbc_mid VBC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; two 0.42/20 in series, W/L 0.0105:
XPVBCS2 vbc_stack VBC vbc_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; strong inversion at 50 nA, sets VDD - VBC near 1.3 V so the mirror outputs keep 0.3 V
XPVBCD VBC VBC vbc_stack VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; replica of the output cascodes at 4.2 nA/um

* VBP BYPASS
XCBYP IBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* WIRE LOADS
Cw_diode_s1 diode_s1 VSS 1f  ; estimated wire load
Cw_diode_s2 diode_s2 VSS 1f  ; estimated wire load
Cw_diode_s3 diode_s3 VSS 1f  ; estimated wire load
Cw_diode_s4 diode_s4 VSS 1f  ; estimated wire load
Cw_th_s1 th_s1 VSS 1f  ; estimated wire load
Cw_th_s2 th_s2 VSS 1f  ; estimated wire load
Cw_th_s3 th_s3 VSS 1f  ; estimated wire load
Cw_th_s4 th_s4 VSS 1f  ; estimated wire load
Cw_th_mirror th_mirror VSS 2f  ; estimated wire load
Cw_tail_s1 tail_s1 VSS 1f  ; estimated wire load
Cw_tail_s2 tail_s2 VSS 1f  ; estimated wire load
Cw_tail_s3 tail_s3 VSS 1f  ; estimated wire load
Cw_tail_s4 tail_s4 VSS 1f  ; estimated wire load
Cw_cmp_s1 cmp_s1 VSS 1f  ; estimated wire load
Cw_cmp_s2 cmp_s2 VSS 1f  ; estimated wire load
Cw_ref_s1 ref_s1 VSS 1f  ; estimated wire load
Cw_ref_mirror ref_mirror VSS 2f  ; estimated wire load
Cw_leak_s1 leak_s1 VSS 1f  ; estimated wire load
Cw_leak_mirror leak_mirror VSS 2f  ; estimated wire load
Cw_feed_s1 feed_s1 VSS 1f  ; estimated wire load
Cw_feed_s2 feed_s2 VSS 1f  ; estimated wire load
Cw_vbn vbn VSS 2f  ; estimated wire load
Cw_vbc_stack vbc_stack VSS 1f  ; estimated wire load
Cw_vbc_mid vbc_mid VSS 1f  ; estimated wire load
.ends lif_bias
