LIF channel noise at the comparator's decision, 20 nA: synapse and leak current on MEM, and VTH

* SUPPLY
Vsupply vdd 0 dc {vdd}

* BIAS SINK AND INPUT
Ibias ibias 0 dc 100n
Rbias ibias 0 100G
Iin 0 iin dc 20n ac 1
Rin iin 0 100G

* BLOCKS
Xbias ibias ith itail icmp iref ilk vbc vdd 0 lif_bias
Xsynapse iin mem vbc vdd 0 lif_synapse
Xmembrane mem ilk vdd 0 0 0 lif_membrane
Xcomparator mem ith itail icmp fire vdd 0 lif_comparator
Xref_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MEMBRANE HELD AT VTH
* The held membrane takes the net current of the synapse and the leak, and the noiseless
* transresistance turns it into a voltage for .noise (1 V per A).
Vsense mem mem_held 0
Vhold mem_held 0 dc 0.3
Hcurrent inoise 0 Vsense 1

* PROBE OF THE VTH NODE
Iprobe 0 ith dc 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* BIAS POINT AT THE CROSSING
op
let vth = v(ith)
alter vhold dc = $&vth
op
let vth_mv = v(ith) * 1000
let inet_na = i(vsense) * 1e9
echo "vth_mv = $&vth_mv"
echo "inet_na = $&inet_na"

* NOISE SPECTRA
* The spectra run from 1 Hz, which sets how much flicker noise the period jitter takes in.
* Each noise run leaves its spectrum in the plot before the current one.
noise v(inoise) Iin dec 20 1 100meg
setplot previous
wrdata noise_mem.txt onoise_spectrum
noise v(ith) Iin dec 20 1 100meg
setplot previous
wrdata noise_vth.txt onoise_spectrum

* CAPACITANCE ON MEM AND VTH
* Read from the reactive current at 1 kHz on MEM and the impedance at 1 MHz on VTH, after the
* noise runs, so that the probes carry no AC drive during them.
alter @iin[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 1k 1k
let cmem_pf = abs(imag(i(vsense))) / (2 * pi * 1e3) * 1e12
echo "cmem_pf = $&cmem_pf"
alter @vhold[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let cth_pf = 1 / (2 * pi * 1e6 * abs(v(ith))) * 1e12
echo "cth_pf = $&cth_pf"
.endc
.end
