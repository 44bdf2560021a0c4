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

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout), from `signoff run signoff/lif.toml` in the CI run of the last commit, at tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V) and ff_hot (70 C, 1.98 V). The worst corner is given. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, smallest spike swing | at least 90% | 100.1% | tt | met |
| function, smallest spike swing | at least 90% | 0.0008% | ff_hot | missed, power-up pulse |
| startup, first of five regular spikes | at most 200 us | 84.4 us | ss_cold | met |
| rate_20n | 25 to 60 kHz | 28.4 kHz (36.3 at tt, 47.7 at ff_hot) | ss_cold | met |
| linearity, 2 to 100 nA | at most 5% | 2.26% at ff_hot, not printed at ss_cold | ss_cold | not measured at ss_cold |
| linearity_stretch | at most 2% | as above | | stretch, not measured |
| ripple_10mhz | at most 3% | 1.32% | ss_cold | met |
| ripple_1mhz | at most 3% | 0.43% | ss_cold | stretch, met |
| supply_step, 1.62 to 1.98 V | at most 5% | 0.41% | ss_cold | met |
| mismatch, sigma/mean at 20 nA, 30 samples | at most 0.05 | 0.032 | tt | met |
| no_fire, 0.5 nA at 70 C | 0 spikes | 1 | every corner | missed, power-up pulse |
| supply_current at 20 nA | at most 1.2 uA | 0.565 uA | tt | met |
| model_agreement | at most 5% | | | not built |

![MEM and SPIKE at power-up, tt, schematic](doc/plots/mem_spike_tt.png)

The plot comes from `make demo` (spike bench, tt, schematic). It shows the pulse at the end of the supply ramp that keeps the function and no_fire rows open.

The project's own rows pulses_spike, pulses_rate and pulses_nofire fail any run in which an excursion of SPIKE above 20% of VDD is not a whole spike. They read 3, 2 and 1 malformed events at the worst corner and are pending, with the power-up pulse as the main cause.

The pre-layout area estimate is 0.0165 mm2 (`make area`: device footprints with contact and spacing margins, doubled for wells and routing). The 8 pF VTH filter is the largest part, ahead of C_m.

## Use

```
make check    # the extractor and area tests (pytest)
make ci       # the tests, signoff run on each configuration in signoff/, then signoff/pending
```

`make demo` simulates the channel at tt and writes doc/plots/mem_spike_tt.png, `make gmid` regenerates the gm/ID tables in doc/gmid/, and `make area` prints the area estimate. `make layout` draws the layout into build/layout/ with Magic, and `make layout_png` also renders doc/plots/layout.png. doc/layout.md describes the layout, of which the bias, synapse and membrane blocks are drawn so far. `.ci/run` installs what it needs (make and patch from Debian, the Python packages of requirements.txt) and runs `make ci`. Its last full run on a fresh clone, with an empty HOME, took 3 min 24 s on 8 cores and ended SIGNOFF OPEN.

The project needs `signoff`, its sign-off tool, with ngspice and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the five blocks and lif_channel, hand-written SPICE |
| benches/ | channel benches; benches/blocks/ for the block benches, benches/lib/ for the shared fixture |
| layout/ | the Magic Tcl script that draws the layout, and its plot script |
| lif/ | the rate and linearity extractor, the gm/ID table generator, the area estimate, the demo plot |
| signoff/ | lif.limits.toml (locked copy of the limits), lif.toml, pending |
| tests/ | pytest; tests/cases (own inputs), tests/faults (planted-bug patches) |
| doc/ | block notes, design notes, design review, layout notes, gm/ID tables, the Pelgrom note, plots |
