.subckt lif_channel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS

* BLOCKS
Xbias IBIAS ITH ITAIL ICMP IREF ILK VBC VDD VSS lif_bias
Xsynapse IIN MEM VBC VDD VSS lif_synapse
Xmembrane MEM ILK LK0 LK1 LK2 VSS lif_membrane
Xcomparator MEM ITH ITAIL ICMP FIRE VDD VSS lif_comparator
Xrefractory FIRE MEM IREF SPIKE VDD VSS lif_refractory
.ends lif_channel
