lif_comparator and lif_refractory at 100 nA: t_ref, dead time, MEM release and spike shape
.param imem=100n tramp=10u tstop=160u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
* Vidd carries only the switching and leakage current of the two blocks. The bias currents below
* are drawn from the bench side of it.
Vsupply vsrc 0 pwl(0 0 {tramp} {vdd})
Rsupply vsrc vdd 1
Vidd vdd vdd_ip 0

* BIAS CURRENTS
* Each turns on with the supply and cannot lift its pin above VDD, as the PMOS sources of lif_bias would not.
Bith vdd ith I = 100n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(ith), 0)/0.05))
Bitail vdd itail I = 200n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(itail), 0)/0.05))
Bicmp vdd icmp I = 25n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(icmp), 0)/0.05))
Biref vdd iref I = 25n * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(iref), 0)/0.05))

* MEMBRANE
Bmem vdd mem I = {imem} * min(max(v(vdd)/{vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(mem), 0)/0.05))
Cmem mem 0 1.6p

Xcomparator mem ith itail icmp fire vdd_ip 0 lif_comparator
Xrefractory fire mem iref spike vdd_ip 0 lif_refractory

* PIN WIRES
Cw_mem mem 0 20f
Cw_ith ith 0 5f
Cw_itail itail 0 3f
Cw_icmp icmp 0 3f
Cw_iref iref 0 3f
Cw_fire fire 0 2f
Cw_spike spike 0 3f

* SPIKE LOAD
Xload spike 0 0 vdd vdd spike_load sky130_fd_sc_hd__inv_1
Cload spike 0 20f

* MEM ABOVE VTH
Bover over 0 V = v(mem) - v(ith)

.save v(vdd) v(spike) v(mem) v(ith) v(fire) v(over) i(vidd) @m.xrefractory.xnreset.msky130_fd_pr__nfet_01v8[id]
* Gear integration: with the trapezoidal rule the current in Vidd rings from step to step.
.option method=gear
.tran 0.1n {tstop} 0 1n uic

.control
set noaskquit
run

* TIMING OF ONE FIRING AFTER VTH HAS SETTLED (TAU ABOUT 25 US)
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
meas tran t_cross when v(over)=0 rise=1 td=140u
meas tran t_cross_next when v(over)=0 rise=2 td=140u
meas tran t_up when v(spike)=$&half rise=1 td=$&t_cross
meas tran t_down when v(spike)=$&half fall=1 td=$&t_up
let t_settle = t_down + 20n
meas tran vmem_min min v(mem) from=$&t_up to=$&t_settle
meas tran vmem_hold find v(mem) at=$&t_down
meas tran t_10mv when v(mem)=0.01 rise=1 td=$&t_up
meas tran t_20mv when v(mem)=0.02 rise=1 td=$&t_up
meas tran vth find v(ith) at=$&t_cross
let t_probe = t_cross - 20n
meas tran id_reset find @m.xrefractory.xnreset.msky130_fd_pr__nfet_01v8[id] at=$&t_probe
meas tran vmem_probe find v(mem) at=$&t_probe
meas tran idd_avg avg i(vidd) from=$&t_cross to=$&t_cross_next

* The release is the ramp after the reset extrapolated back to the level MEM was held at, so the
* 0.14 us that 100 nA needs to lift 1.6 pF by 10 mV is not counted as dead time.
let slope = 0.01 / (t_20mv - t_10mv)
let t_release = t_10mv - (0.01 - vmem_hold) / slope
let t_ref_us = (t_down - t_up) * 1e6
let t_fire_us = (t_up - t_cross) * 1e6
let t_dead_us = (t_release - t_cross) * 1e6
let t_dead_10mv_us = (t_10mv - t_cross) * 1e6
let vmem_min_mv = vmem_min * 1000
let vth_mv = vth * 1000
let period_us = (t_cross_next - t_cross) * 1e6
let idd_na = idd_avg * 1e9
let ileak_reset_pa = abs(id_reset) * 1e12
let vmem_leak_mv = vmem_probe * 1000
echo "t_ref_us = $&t_ref_us"
echo "t_fire_us = $&t_fire_us"
echo "t_dead_us = $&t_dead_us"
echo "t_dead_10mv_us = $&t_dead_10mv_us"
echo "vmem_min_mv = $&vmem_min_mv"
echo "vth_mv = $&vth_mv"
echo "period_us = $&period_us"
echo "idd_na = $&idd_na"
echo "ileak_reset_pa = $&ileak_reset_pa"
echo "vmem_leak_mv = $&vmem_leak_mv"

* SPIKE EVENTS AFTER THE SUPPLY IS UP
* Every excursion above 20% of VDD is an event. It is a spike when it reaches 90%, is 50 ns to
* 2 us wide at 50% and falls below 10% before the next event. An event already under way when
* the supply reaches 90% is malformed, and is also counted as opened.
let t = time
let share = v(spike) / supply
let count = length(t)
let ready = 9e-6
let index = 1
let inside = 0
let pending = 0
let events = 0
let spikes = 0
let peak = 0
let lowest = 1
let base = 1
let rise = 0
let fall = 0
let low_after = 1
let seen_low = 0
let opened = 0
let opened_events = 0
let swing_min_pct = 100
let width_min = 1
let width_max = 0
while index < count
  let x = share[index]
  let previous = share[index - 1]
  if t[index] ge ready
    if inside eq 0
      if x gt 0.2
        if pending eq 1
          if low_after le 0.1
            let spikes = spikes + 1
          end
          let pending = 0
        end
        let inside = 1
        let opened = 1 - seen_low
        let peak = x
        let base = lowest
        if opened eq 1
          let base = x
        end
        let rise = t[index]
        let fall = 0
      else
        let seen_low = 1
        if x lt lowest
          let lowest = x
        end
        if x lt low_after
          let low_after = x
        end
      end
    else
      if x gt peak
        let peak = x
      end
      if x ge 0.5
        if previous lt 0.5
          let rise = t[index - 1] + (0.5 - previous) * (t[index] - t[index - 1]) / (x - previous)
        end
      end
      if x lt 0.5
        if previous ge 0.5
          let fall = t[index - 1] + (previous - 0.5) * (t[index] - t[index - 1]) / (previous - x)
        end
      end
      if x le 0.2
        let inside = 0
        let events = events + 1
        let opened_events = opened_events + opened
        let swing = 100 * (peak - base)
        if swing lt swing_min_pct
          let swing_min_pct = swing
        end
        let width = fall - rise
        let pending = 0
        if opened eq 0
          if peak ge 0.9
            if width ge 50e-9
              if width le 2e-6
                let pending = 1
              end
            end
            if width lt width_min
              let width_min = width
            end
            if width gt width_max
              let width_max = width
            end
          end
        end
        let lowest = x
        let low_after = x
      end
    end
  end
  let index = index + 1
end
if inside eq 1
  let events = events + 1
  let opened_events = opened_events + opened
end
if pending eq 1
  if low_after le 0.1
    let spikes = spikes + 1
  end
end
let malformed = events - spikes
echo "events = $&events"
echo "spikes = $&spikes"
echo "malformed = $&malformed"
echo "swing_min_pct = $&swing_min_pct"
echo "opened = $&opened_events"
let width_min_us = width_min * 1e6
let width_max_us = width_max * 1e6
echo "width_min_us = $&width_min_us"
echo "width_max_us = $&width_max_us"
.endc
.end
