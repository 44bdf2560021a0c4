* The Verilog-A model in place of the transistors. The card lif_fit comes from the model bench.
.subckt lif_channel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS
Nchannel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS lif_fit
.ends lif_channel
