# Design notes: readout

Each entry is a failure met while building the readout, with its cause and the fix. Figures come from the RTL benches or the routed netlist, as named.

## Events owed when EN falls

A sent count that follows the capture count while EN is low, as first planned, drops the events that were counted while EN was high but not yet sent when it fell, and under back-pressure those can be many cycles old. This was worked through by hand and not built. Serving only enabled channels fails as well. A variant of the core whose arbiter served only enabled channels held those events until the channel was enabled again, and the logic bench counted 3 late and 35 false events in one run (a scratch copy, outside CI). The core now keeps a count of owed events per channel. Arrivals are added only while the synchronised EN is high, and owed events are served whatever EN does. This costs `seen` and `owed` (six flops a channel) in place of `sent` (three), so the readout has 146 flops, against about 100 first estimated.

## Checker that missed a late OVERFLOW

A variant of the core with OVERFLOW at an owed count of 7 passed the first version of the logic bench. That version judged OVERFLOW only when it rose without cause, and a late OVERFLOW loses no event while the count stops at 6 or 7. The bench now also fails when six expected events have passed the synchroniser unserved and OVERFLOW is not high one cycle later. The same variant then failed with 18 missed OVERFLOWs.

## Slow detection of lost events

A variant that reported channel 5 as channel 4 stopped the first bench with a full queue after 14 ms, because a lost event was only noticed 13 cycles after the previous one had been written off. Each spike now carries the count of moving CLK edges at its time, and every overdue spike of a channel is written off at the same edge. The variant then ran to the end with 22,487 failures.

## Unplanned EN edges

The bench read one event late at 32.39 ms (1.4 MHz CLK). The spike came 459 ns before an EN edge, inside the three-cycle window, and the readout had correctly dropped it. The edge was the one that switches every channel off at the start of a segment, which was not scheduled when the spike was recorded, so the bench had marked the spike as expected. Every EN edge now moves that channel's spikes of the last three cycles into the optional set.

## Latency counted from the wrong edge

The bench first read a longest latency of 12 cycles, one more than the RTL can take (2 + 1 + 8). The checker counts the edges at the falling CLK edge, so a spike in the first half of a cycle was stamped before its own preceding rising edge had been counted. The stamp now includes that edge, and the bench reads 11.

## $isunknown in Icarus

Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known (checked on a three-line module), and the reset test first reported every sample as unknown. The test now takes the XOR reduction of the outputs and compares it with X.

## Sample in the same step as RST_N

The reset test counted one sample with EV_VALID and OVERFLOW high while RST_N was low. The sample ran in the same time step as the assertion, before the flops had been cleared. The flags are now judged from 1 ns after RST_N falls.

## Power of the SPIKE clock trees

The first power report gave 26.9 uW at 1 MHz, with a clock tree that hardly scaled with CLK (18.3 uW at 1 MHz, 68.3 uW at 10 MHz). OpenSTA takes the activity of a clock network from the SDC period and not from the VCD, and the SPIKE clocks are 400 ns in the SDC, so their trees were counted at 2.5 MHz. The power script now gives them the 27.7 us period of the spike trains. The readout then drew 11.9 uW at 1 MHz and 106.3 uW at 10 MHz.

## Clock tree power

With the flow's default tree the clock tree was half of the power. We made three runs of the flow, each with its power from the routed netlist.

| Run | Core utilisation | Clock buffers | 1 MHz | 10 MHz | Clock tree at 10 MHz |
|---|---|---|---|---|---|
| 1 | 40% | default (up to clkbuf_16) | 11.9 uW | 106.3 uW | 55.7 uW |
| 2 | 55% | clkbuf_2, 4 and 8 | 10.6 uW | 94.5 uW | 44.0 uW |
| 3 | 55% | clkbuf_4 alone, sink clusters of 40 within 60 um | 9.75 uW | 86.2 uW | 35.7 uW |

Run 3 stands in flow/config.mk. Every run met its timing rows and had no DRC or antenna violation.

## Spikes counted outside the power runs

The power testbench first reported fewer events than spikes at 1 MHz (579 for 581, then 580 for 581). The last spikes of the run had not yet been read out when it ended, and the first spike of channel 0 came while RST_N was still low. The trains now start after the release and stop before a drain of one spike period, and both runs count one event per spike.
