.subckt area_cell a b VSS
XN1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 2 x 2 um footprint
XC1 a VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_a a VSS 1f  ; not a kit device
.ends area_cell
