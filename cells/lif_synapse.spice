.subckt lif_synapse IIN MEM VBC VDD VSS

* INPUT DIODE AND COPY
* Both are self-cascoded by a wide device on the same gate. It holds the bottom fingers near 4 UT of VDS,
* because the nfet's DIBL otherwise makes the copy, at 0.5 to 1.35 V of drain, run up to 10% above the diode.
XNDINC IIN IIN diode_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; self-cascode top: W/L 53 times the fingers', 0.06 to 25 nA/sq, gm/ID 27 to 24
XNCOPYC pgate IIN copy_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; self-cascode top, as XNDINC
XNDIN1 diode_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger of 4, 3/20 in all: IC 0.004 to 1.5, gm/ID 22.9 at 20 nA, 60 um2 for 1.4% at 20 nA (3.4 mV um)
XNDIN2 diode_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 2 of 4, as XNDIN1
XNDIN3 diode_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 3 of 4, as XNDIN1
XNDIN4 diode_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 4 of 4, as XNDIN1
XNCOPY1 copy_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 1 of 4, matched to XNDIN1
XNCOPY2 copy_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 2 of 4, matched to XNDIN2
XNCOPY3 copy_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 3 of 4, matched to XNDIN3
XNCOPY4 copy_mid IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; finger 4 of 4, matched to XNDIN4

* PMOS MIRROR, DIODE SIDE
* The diode's gate is taken from the cascode's drain (wide swing), so the copy sees VDD - VSG at its drain.
XPDIODE1 diode_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger of 4, 9.2/11.5 in all: IC 0.005 to 1.8, gm/ID 17.3 at 20 nA, 106 um2 for 1.4% at 20 nA (5.9 mV um)
XPDIODE2 diode_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 2 of 4, as XPDIODE1
XPDIODE3 diode_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 3 of 4, as XPDIODE1
XPDIODE4 diode_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 4 of 4, as XPDIODE1
XPDCASC pgate VBC diode_drain VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode: 0.06 to 25 nA/um, gm/ID 27 to 17; width trades its own VSD at 0.5 nA against the mirror's at 200 nA

* PMOS MIRROR, OUTPUT
XPOUT1 out_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 1 of 4, matched to XPDIODE1
XPOUT2 out_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 2 of 4, matched to XPDIODE2
XPOUT3 out_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 3 of 4, matched to XPDIODE3
XPOUT4 out_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=11.5 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; finger 4 of 4, matched to XPDIODE4
XPOCASC MEM VBC out_drain VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode, matched to XPDCASC so both mirror devices see the same VSD
.ends lif_synapse
