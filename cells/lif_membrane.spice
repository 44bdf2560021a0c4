.subckt lif_membrane MEM ILK LK0 LK1 LK2 VSS

* MEMBRANE CAPACITOR
* The metal3 bottom plate (c1) faces the substrate and goes to VSS, so MEM carries only the plate capacitance.
XCM1 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=14.03 l=14.03  ; quarter of C_m, 0.40 pF; 14.03 um centres the rate window over the corners, mismatch and the tempco of R_th
XCM2 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=14.03 l=14.03  ; quarter 2 of C_m
XCM3 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=14.03 l=14.03  ; quarter 3 of C_m
XCM4 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=14.03 l=14.03  ; quarter 4 of C_m

* LEAK DIODE, 25 UNITS
XNLKD1 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit: 1 nA, 16 nA/sq, IC 0.02, gm/ID 24.5
XNLKD2 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 2 of 25
XNLKD3 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 3 of 25
XNLKD4 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 4 of 25
XNLKD5 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 5 of 25
XNLKD6 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 6 of 25
XNLKD7 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 7 of 25
XNLKD8 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 8 of 25
XNLKD9 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 9 of 25
XNLKD10 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 10 of 25
XNLKD11 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 11 of 25
XNLKD12 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 12 of 25
XNLKD13 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 13 of 25
XNLKD14 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 14 of 25
XNLKD15 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 15 of 25
XNLKD16 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 16 of 25
XNLKD17 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 17 of 25
XNLKD18 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 18 of 25
XNLKD19 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 19 of 25
XNLKD20 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 20 of 25
XNLKD21 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 21 of 25
XNLKD22 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 22 of 25
XNLKD23 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 23 of 25
XNLKD24 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 24 of 25
XNLKD25 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 25 of 25
XCLK ILK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; gate line bypass, 53 fF beside about 1 pF of unit gates

* LEGS OF 1, 2 AND 4 NA
XNSW0 MEM LK0 leg0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, deep triode at 4 nA, under 1 mV drop; L = 1 um keeps its off leakage low
XNLEG0 leg0 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; one unit: 4.2% sigma against the diode (3.4 mV um over 4 um2, gm/ID 24.5)
XNSW1 MEM LK1 leg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, as XNSW0
XNLEG1_1 leg1 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 1 of 2
XNLEG1_2 leg1 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 2 of 2
XNSW2 MEM LK2 leg2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, as XNSW0
XNLEG2_1 leg2 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 1 of 4
XNLEG2_2 leg2 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 2 of 4
XNLEG2_3 leg2 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 3 of 4
XNLEG2_4 leg2 ILK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; unit 4 of 4
.ends lif_membrane
