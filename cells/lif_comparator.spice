.subckt lif_comparator MEM ITH ITAIL ICMP FIRE VDD VSS

* THRESHOLD
* Ten 0.35/40.7 segments, about 150 effective squares each once the narrow-width correction of the
* card is applied, 3.0 MOhm in all at 2 kOhm/sq.
* The filter is sized by kickback. Each reset pulls about 3.7 fC from VTH through the pair, so
* 8 pF keeps the step under 0.5 mV. VTH then settles with a time constant of about 25 us.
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
XCTH ITH VSS sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1  ; 8 pF, about 3.7 fC of kickback each reset

* INPUT PAIR
* Own n-well tied to the common source, so the pair sees no body effect. Two fingers a side for
* an interdigitated layout.
XPMEMA mem_drain MEM ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.16 as=2.32 pd=8.29 ps=16.58  ; 3.1 nA/um, gm/ID 20.7; 8 um2 a side, 2.9 mV pair offset
XPMEMB mem_drain MEM ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.16 as=2.32 pd=8.29 ps=16.58  ; finger of the MEM side
XPTHA th_drain ITH ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.16 as=2.32 pd=8.29 ps=16.58  ; matched to the MEM side
XPTHB th_drain ITH ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.16 as=2.32 pd=8.29 ps=16.58  ; matched to the MEM side

* CASCODES
* Gates on VSS, each in its own well tied to its source. They hide the wide pair drains from the
* high-impedance output, which then carries a few fF, and stop the output swing from kicking VTH.
* Below about 0.15 V of input (VTH at power-up) both pair devices run in triode under the
* cascodes and the output would sit near balance. The VTH-side cascode is half as wide, so there
* the MEM side wins and FIRE stays low. In normal operation a cascode does not set the current.
XPCASMEM first VSS mem_drain mem_drain sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 12.5 nA/um, gm/ID 18; leaves the pair about 0.2 V
XPCASTH pair_diode VSS th_drain th_drain sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 25 nA/um, gm/ID 17.5

* MIRROR LOAD
* The VTH side is the diode, so the output falls as MEM rises above VTH. With no bias current at
* power-up the gain stage is off and ICMP sits at VSS, which is the idle state, and FIRE stays low.
XNLOADD pair_diode pair_diode VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; 83 nA/um, gm/ID 21; 2.4 um2, adds 4.4 mV at the input
XNLOADO mirror_out pair_diode VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; matched to the diode

* LEVEL SHIFT
* The wide diode keeps the gain-stage gate close to its trip point, so the first stage has little
* to slew once MEM crosses. It was sized on the first cut, with the mirror the other way round,
* and has not been rechecked since.
XNSHIFT first first mirror_out VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 12.5 nA/um, gm/ID 24; W/L 32 times the gain device

* GAIN STAGE
XNGAIN ICMP first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 119 nA/um at the trip, gm/ID 23

* REGENERATION
* While the channel is idle a copy of the gain device doubles the pull-down on ICMP. Once ICMP
* rises past the first inverter the copy lets go, and it is back as soon as the reset pulls MEM
* below VTH, so the stage switches with hysteresis in both directions.
XNFBEN ICMP idle regen VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch
XNFB regen first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; copy of the gain device

* INVERTER CHAIN
* Minimum gates, because ICMP is the slowest node of the loop in both directions.
XNINV1 idle ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; trips near 0.85 V
XPINV1 idle ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
XNINV2 FIRE idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; drives the FIRE wire and two gates
XPINV2 FIRE idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice the NMOS width for a mid-supply trip

* WIRE LOADS
Cw_rth1 rth1 VSS 0.5f  ; estimated wire load
Cw_rth2 rth2 VSS 0.5f  ; estimated wire load
Cw_rth3 rth3 VSS 0.5f  ; estimated wire load
Cw_rth4 rth4 VSS 0.5f  ; estimated wire load
Cw_rth5 rth5 VSS 0.5f  ; estimated wire load
Cw_rth6 rth6 VSS 0.5f  ; estimated wire load
Cw_rth7 rth7 VSS 0.5f  ; estimated wire load
Cw_rth8 rth8 VSS 0.5f  ; estimated wire load
Cw_rth9 rth9 VSS 0.5f  ; estimated wire load
Cw_mem_drain mem_drain VSS 1f  ; estimated wire load
Cw_th_drain th_drain VSS 1f  ; estimated wire load
Cw_pair_diode pair_diode VSS 1f  ; estimated wire load
Cw_first first VSS 1f  ; estimated wire load
Cw_mirror_out mirror_out VSS 0.5f  ; estimated wire load
Cw_regen regen VSS 0.5f  ; estimated wire load
Cw_idle idle VSS 1f  ; estimated wire load
.ends lif_comparator
