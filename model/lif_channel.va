// Behavioural model of the LIF neuron channel, continuous in time for OpenVAF.

`include "constants.vams"
`include "disciplines.vams"

module lif_channel(IIN, IBIAS, LK0, LK1, LK2, SPIKE, VDD, VSS);
    inout IIN, IBIAS, LK0, LK1, LK2, SPIKE, VDD, VSS;
    electrical IIN, IBIAS, LK0, LK1, LK2, SPIKE, VDD, VSS;
    electrical mem, lag, fire, latch, hold;

    // FITTED AT EACH CORNER
    parameter real vth = 0.30 from (0:inf);           // idle threshold (V)
    parameter real vos = -2e-3;                       // static offset of the comparator (V)
    parameter real tcmp = 0.4e-6 from (0:inf);        // first-stage time constant (s)
    parameter real gain = 1.0 from (0:inf);           // synapse gain
    parameter real cm = 1.7e-12 from (0:inf);         // membrane capacitance (F)
    parameter real leak1 = 1e-9 from [0:inf);         // leg currents extrapolated to MEM = 0 (A)
    parameter real leak2 = 2e-9 from [0:inf);
    parameter real leak4 = 4e-9 from [0:inf);
    parameter real slope1 = 0;                        // relative change of each leg with MEM (1/V)
    parameter real slope2 = 0;
    parameter real slope4 = 0;
    parameter real thold = 0.23e-6 from (0:inf);      // firing edge to release of MEM (s)
    parameter real idd = 0.7e-6 from [0:inf);         // idle supply current (A)
    parameter real vin = 0.6;                         // IIN pin at iref (V)
    parameter real vin_slope = 0.05 from (0:inf);     // IIN pin rise per e-fold of current (V)
    parameter real vbias = 1.14 from (0:inf);         // VDD - IBIAS at ibias_ref (V)

    // FIXED
    parameter real iref = 100e-9 from (0:inf);
    parameter real ibias_ref = 100e-9 from (0:inf);
    parameter real vbias_ov = 0.25 from (0:inf);      // overdrive of the bias diode (V)
    parameter real rreset = 1e3 from (0:inf);         // reset switch on MEM (Ohm)
    parameter real rout = 2e3 from (0:inf);           // SPIKE driver (Ohm)
    parameter real tfast = 1e-9 from (0:inf);         // regenerative states (s)
    parameter real trearm = 5e-9 from (0:inf);        // hold state cleared once FIRE and SPIKE are low (s)
    parameter real vsense = 0.1e-3 from (0:inf);      // input scale of the firing state (V)

    real supply, vmem, iin, knee, ibias, bias, ileak;
    real armed, expired, ready, drive, spiking, rearm;

    analog function real level;
        input x, width;
        real x, width;
        level = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        supply = V(VDD, VSS);
        vmem = V(mem, VSS);

        // INPUT DIODE AND SYNAPSE
        iin = iref * (limexp((V(IIN, VSS) - vin) / vin_slope) - exp(-vin / vin_slope));
        I(IIN, VSS) <+ iin;
        I(VDD, VSS) <+ iin;
        I(VDD, mem) <+ gain * iin * level(supply - 0.3 - vmem, 0.03);

        // BIAS DIODE
        // A square law with a soft knee, of which only the pin voltage at ibias_ref is fitted.
        // Threshold, leak, comparator and hold time all follow the bias current, as the
        // transistors' do through the mirror.
        knee = 0.02 * ln(1 + limexp((V(VDD, IBIAS) - vbias + vbias_ov) / 0.02));
        ibias = ibias_ref * pow(knee / vbias_ov, 2);
        I(VDD, IBIAS) <+ ibias;
        bias = ibias / ibias_ref;
        I(VDD, VSS) <+ idd * bias;

        // MEMBRANE AND LEAK
        ileak = bias * (1 - limexp(-vmem / $vt)) * (
            level(V(LK0, VSS) - 0.5 * supply, 0.05) * leak1 * (1 + slope1 * vmem) +
            level(V(LK1, VSS) - 0.5 * supply, 0.05) * leak2 * (1 + slope2 * vmem) +
            level(V(LK2, VSS) - 0.5 * supply, 0.05) * leak4 * (1 + slope4 * vmem));
        I(mem, VSS) <+ ddt(cm * vmem);
        I(mem, VSS) <+ ileak;

        // COMPARATOR
        // The first stage is a lossy integrator of MEM - VTH, so on a ramp the firing edge comes
        // at an overdrive of vos + slope tcmp. The states are scaled to 1 A/V, so that their charges
        // stand well above the simulator's charge tolerance and the step control follows their edges.
        I(lag) <+ (V(lag) - (vmem - vth * bias));
        I(lag) <+ ddt(tcmp * V(lag));
        I(fire) <+ (V(fire) - level((V(lag) - vos) / vsense + 4 * (V(fire) - 0.5), 1));
        I(fire) <+ ddt(tfast * V(fire));

        // REFRACTORY
        // The latch sets on FIRE while the hold state is armed, holds itself, and clears once the
        // hold state has run for thold. The hold state clears only when FIRE and SPIKE are both
        // low, so a FIRE that outlasts the pulse gives no second spike. The latch also needs the
        // bias, as the transistors' latch needs IREF, so it cannot fire at power-up while VTH is
        // still near VSS.
        armed = 1 - level(V(hold) - 0.5, 0.05);
        expired = level(V(hold) - 1, 0.01);
        ready = level(bias - 0.5, 0.05);
        drive = 20 * (V(latch) - 0.5) + 20 * level(V(fire) - 0.5, 0.05) * armed * ready - 40 * expired;
        I(latch) <+ (V(latch) - level(drive, 1));
        I(latch) <+ ddt(tfast * V(latch));

        // The 1/s decay gives the hold state a DC path and is negligible over a pulse.
        spiking = level(V(latch) - 0.5, 0.025);
        rearm = (1 - spiking) * (1 - level(V(fire) - 0.5, 0.025));
        I(hold) <+ thold * (rearm * V(hold) / trearm + V(hold)) - spiking * bias;
        I(hold) <+ ddt(thold * V(hold));

        // RESET AND SPIKE DRIVER
        I(mem, VSS) <+ spiking * vmem / rreset;
        I(VDD, SPIKE) <+ spiking * V(VDD, SPIKE) / rout;
        I(SPIKE, VSS) <+ (1 - spiking) * V(SPIKE, VSS) / rout;
    end
endmodule
