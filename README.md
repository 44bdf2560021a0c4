# LIF neuron channel

A leaky integrate-and-fire neuron channel for an event-driven wearable biosignal chip, hard IP on SKY130 with 1.8 V devices. The channel integrates a 0.5 to 200 nA input current from the analog front end on a 1.6 pF MIM membrane, compares the membrane with a 0.30 V ground-referenced threshold, and fires a rail-to-rail spike that resets the membrane for a short refractory time. A leak of 1 to 7 nA, set by three static pins, keeps it silent below the leak. Every current comes from one 100 nA bias pin, and the integrate-and-compare path is referenced to VSS alone, so the rate follows the input and hardly moves with the supply it shares with the digital core.

```
            +------------ lif_bias (PMOS mirror, strong inversion, cascoded) <-- IBIAS
            | ITH, ITAIL, ICMP        | IREF                 | ILK         | VBC
            v                         v                      v             v
      lif_comparator --FIRE--> lif_refractory --> SPIKE   lif_membrane  lif_synapse <-- IIN
      R_th sets VTH             starved one-shot          C_m, leak     NMOS diode, cascoded
      PMOS pair: MEM vs VTH     reset NMOS on MEM         <-- LK0..LK2  PMOS mirror
            ^                         |                      |             |
            +---------------- MEM <---+-- reset -------------+-------------+ charge
```

| Port | Direction | Meaning |
|---|---|---|
| IIN | in | 0.5 to 200 nA into the pin (NMOS diode, 0.37 to 0.65 V at tt) |
| IBIAS | in | 100 nA drawn out of the pin by the chip's bias sink (PMOS diode, 1.14 V below VDD at tt) |
| LK0, LK1, LK2 | in | static CMOS levels, leak = (LK0 + 2 LK1 + 4 LK2) x 1 nA |
| SPIKE | out | active-high rail-to-rail pulse, one per firing |
| VDD, VSS | supply | 1.62 to 1.98 V |

The Verilog-A model of the channel, model/lif_channel.va, is described in doc/model.md. The datasheet, doc/datasheet.md, gives the pins, operating conditions and electrical characteristics over the three corners, with the curves and the run behind each figure.

## Results

The table gives every row of the specification on the extracted channel (Magic's layout, capacitance only), from `signoff run signoff/lif.toml` in the CI run on a fresh clone of the commit that closed the drawn channel (b386177), at tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V) and ff_hot (70 C, 1.98 V). The schematic figures beside them come from the same configuration with the layout key removed, run on the same cells (a scratch copy in build/, not part of CI). Both runs used the cells and layout of this commit. Rows not met stand in signoff/pending.

| Row | Limit | Extracted, tt / ss_cold / ff_hot | Schematic, tt / ss_cold / ff_hot | Status |
|---|---|---|---|---|
| function_typical, smallest spike swing at tt | at least 90% | 100.2% | 100.9% | met |
| function, smallest spike swing | at least 90% | 100.2% / 100.6% / 100.1% | 100.9% / 101.1% / 100.8% | met |
| startup, first of five regular spikes | at most 200 us | 77.7 us / 89.8 us / 65.6 us | 72.1 us / 83.4 us / 61.0 us | met |
| rate_20n, rate at 20 nA | 25 to 60 kHz | 36.10 kHz / 28.28 kHz / 47.22 kHz | 39.36 kHz / 30.52 kHz / 52.20 kHz | met |
| linearity, 2 to 100 nA | at most 5% | 1.67% / 1.38% / 2.10% | 0.89% / 0.72% / 1.13% | met |
| linearity_stretch, 2 to 100 nA | at most 2%, stretch | 1.67% / 1.38% / 2.10% | 0.89% / 0.72% / 1.13% | met at tt and ss_cold; at ff_hot missed with the tempco of R_th (about 2.2%, hand, from the datasheet's 1.964%) |
| ripple_10mhz, rate shift, 10 MHz ripple | at most 3% | 0.069% / 0.078% / 0.044% | 0.031% / 0.117% / 0.038% | met |
| ripple_1mhz, rate shift, 1 MHz ripple | at most 3%, stretch | 0.005% / 0.035% / 0.037% | 0.054% / 0.031% / 0.186% | met |
| supply_step, rate shift, 1.62 to 1.98 V | at most 5% | 0.077% / 0.045% / 0.201% | 0.049% / 0.014% / 0.133% | met |
| mismatch, sigma/mean at 20 nA, 30 samples | at most 0.05 | 0.0289 | 0.0346 | met |
| no_fire, spikes at 0.5 nA, 70 C | 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| supply_current, at 20 nA, tt | at most 1.2 uA | 0.856 uA | 0.821 uA | met |
| model_agreement, Verilog-A model against the extracted channel at 20 nA | at most 5% | 0.43% / 0.42% / 0.66% | | met (model bench) |

The mismatch row is the sigma over the mean of the rate at 20 nA over 30 fixed-seed samples at tt. no_fire runs at 70 C at each corner's process and supply.

The project's own rows read zero malformed events in the spike, rate, nofire and power-up benches at every corner on the extracted channel. The comparator holds FIRE off until the bias has settled, so the widest spike of the power-up bench is 0.225 us at tt, 0.209 us at ss_cold and 0.219 us at ff_hot, inside its 0.25 us, and steady spikes are 0.182 to 0.196 us wide. These figures come from the datasheet's runs of the final cells and layout, extracted; doc/datasheet.md, Power-up, lists the bench's cases.

Extracted, the rate at 20 nA reads 7.4 to 9.5% below the schematic. MEM carries 112 fF of wiring, 7% of C_m, of which 72 fF is Magic's count of the metal4 above each C_m square's own plates, so part of that shift is an artefact of the extraction (see the layout note). The dead time at 100 nA doubles, from 0.26 us on the schematic to about 0.6 us extracted, because the comparator fires later (0.37 against 0.13 us from the crossing to FIRE at tt) and the drawn refractory's t_ref is 0.08 us longer. That raises the linearity error. The design notes give each move of more than 2% with its cause.

The drawn channel is 103.4 x 104.1 um, 10758 um2 by the LVS run of signoff/lif_channel.toml, which also passes DRC (Magic's full rules and the kit's KLayout deck), LVS and the rate row at 20 nA on the extracted netlist.

![Layout of the channel](doc/plots/layout.png)

![MEM and SPIKE at power-up, tt, extracted layout](doc/plots/mem_spike_tt.png)

The plot comes from `make demo` (spike bench, tt, extracted channel).

## Use

```
make check    # the extractor and area tests (pytest)
make ci       # the tests, the layout, signoff run on each configuration in signoff/, then signoff/pending
```

`make demo` simulates the channel at tt and writes doc/plots/mem_spike_tt.png, `make gmid` regenerates the gm/ID tables in doc/gmid/, and `make area` prints the pre-layout area estimate. `make layout` draws the layout into build/layout/ with Magic (doc/layout.md), and `make layout_png` also renders doc/plots/layout.png. `make crossings` runs the shortest bench of each block at the crossings of the ranges, outside CI (doc/crossings.md). `make model` compiles the Verilog-A model with OpenVAF (make ci does it first), and `make model_transfer` writes the model's transfer and leak onsets at each corner. `make datasheet_runs` runs the datasheet benches at the three corners, and `make rate_supply_png` and `make tempco` make the datasheet's supply curve and temperature correction. `.ci/run` installs what it needs (make and patch from Debian, the Python packages of requirements.txt) and runs `make ci`. Its last full run on a fresh clone, with an empty HOME, took 23 min 50 s on 8 cores (commit f3da430, with the model bench and both planted circuit faults), and ended SIGNOFF OPEN for signoff/lif.toml and SIGNOFF PASS for signoff/lif_channel.toml. `signoff run signoff/lif_channel.toml --release` also ends SIGNOFF PASS.

The project needs `signoff`, its sign-off tool, with ngspice, OpenVAF, Magic and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the five blocks and lif_channel, hand-written SPICE |
| benches/ | channel benches; benches/blocks/ for the block benches, benches/lib/ for the shared fixture |
| layout/ | the Magic Tcl script that draws the layout, and its plot script |
| model/ | the Verilog-A model and its wrapper |
| lif/ | the rate and linearity extractor, the model fit and model bench, the datasheet scripts, the gm/ID table generator, the area estimate, the demo plot |
| signoff/ | lif.limits.toml and lif_channel.limits.toml (locked copies of the limits), lif.toml (the channel's rows), lif_channel.toml (the drawn channel), pending |
| tests/ | pytest; tests/cases (own inputs), tests/faults (planted-bug patches) |
| doc/ | block notes, design notes, design review, layout notes, the crossings, gm/ID tables, the Pelgrom note, plots |
