.subckt lif_channel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS

* BLOCKS
Xbias IBIAS ITH ITAIL ICMP IREF ILK VBC VDD VSS lif_bias
Xsynapse IIN MEM VBC VDD VSS lif_synapse
Xmembrane MEM ILK LK0 LK1 LK2 VSS lif_membrane
Xcomparator MEM ITH ITAIL ICMP FIRE VDD VSS lif_comparator
Xrefractory FIRE MEM IREF SPIKE VDD VSS lif_refractory

* WIRE LOADS
* Estimated from the floorplan until the channel is drawn, each to VSS.
Cw_mem MEM VSS 20f          ; estimated wire load, synapse to membrane, comparator and reset
Cw_ith ITH VSS 5f           ; estimated wire load
Cw_itail ITAIL VSS 3f       ; estimated wire load
Cw_icmp ICMP VSS 3f         ; estimated wire load
Cw_iref IREF VSS 3f         ; estimated wire load
Cw_ilk ILK VSS 5f           ; estimated wire load
Cw_vbc VBC VSS 5f           ; estimated wire load, bias to synapse
Cw_fire FIRE VSS 2f         ; estimated wire load
Cw_spike SPIKE VSS 3f       ; estimated wire load, to the pin
.ends lif_channel
