.subckt lif_channel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS
* The card lif_fit is written by the model bench, lif/model.py.
Nchannel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS lif_fit
.ends lif_channel
