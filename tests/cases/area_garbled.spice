.subckt area_garbled a VSS
XN1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=one l=1
.ends area_garbled
