`include "constants.vams"
`include "disciplines.vams"

module lowbiq(vin1, vin2, vin3, out, vcm, vc, c5, c4, c3, c2, c1, c0, vdd, vss);
inout vin1, vin2, vin3, out, vcm, vc, c5, c4, c3, c2, c1, c0, vdd, vss;
electrical vin1, vin2, vin3, out, vcm, vc, c5, c4, c3, c2, c1, c0, vdd, vss;
electrical z, wn, drive, push, gate_lag, mean_lag;

// FILTER CAPACITORS
parameter real c_one = 5.0e-12 from (0:inf);
parameter real c_two = 5.0e-12 from (0:inf);
parameter real c_z = 0.26e-12 from [0:inf);      // z to ground, buffer gate and wiring
parameter real c_out = 0.22e-12 from [0:inf);    // out to ground, without the bench's load
parameter real c_in = 0.07e-12 from [0:inf);     // out to vin2 across the OTA's input
parameter real c_bridge = 0.21e-12 from [0:inf); // wn to out through the gate bootstrap
parameter real c_wn = 0.0 from [0:inf);

// VDIBA
parameter real gm = 720e-6 from (0:inf);
parameter real gm_tau = 0.43e-9 from [0:inf);
parameter real g_z = 13e-6 from [0:inf);         // output conductance at z
parameter real buffer_gm = 2.3e-3 from (0:inf);  // M6, into wn
parameter real buffer_tau = 0.0 from [0:inf);
parameter real buffer_g_low = 2.5e-3 from (0:inf);
parameter real buffer_g_high = 2.2e-3 from (0:inf);
parameter real buffer_gate_tau = 10e-9 from (0:inf); // M5's gate follows wn above this

// LARGE SIGNAL
// The OTA as x + k2 x^2 + k3 x^3 of its input within the characterised range and straight beyond it.
// M6 loses current by the square law as z rises and is off buffer_overdrive above rest, and M5 as its
// source-gate voltage falls, off follower_overdrive below rest. M6's gain moves with its drain by
// buffer_cross, and M5's gate-source charge is Cgs (u + follower_gate_charge u^2) of that voltage u.
// The vcr's current about a fixed channel mean is g v (1 + k1 |v| + k3 v^2), with g the triode law at
// the gate's drive above the channel's mean. The bootstrap carries bootstrap_fraction of the mean to
// the gate above the gate feed's corner 1/bootstrap_tau and none of it at DC, and the body effect
// raises the threshold by vcr_body per volt of the mean.
parameter real ota_k2 = 0.0;
parameter real ota_k3 = 0.0;
parameter real ota_range = 0.25 from (0:inf);
parameter real buffer_overdrive = 1.0e3 from (0:inf);
parameter real follower_overdrive = 1.0e3 from (0:inf);
parameter real buffer_cross = 0.0;
parameter real follower_gate_charge = 0.0;
parameter real vcr_k1 = 0.0;
parameter real vcr_k3 = 0.0;
parameter real vcr_body = 0.0;
parameter real bootstrap_fraction = 1.0 from [0:inf);
parameter real bootstrap_tau = 0.2e-6 from [0:inf);

// TRIODE RESISTOR
parameter real vcr_slope = 8.0e-3 from (0:inf);
parameter real vcr_vt = 0.5;
parameter real vcr_knee = 0.04 from (0:inf);
parameter real vcr_theta = 0.0 from [0:inf);

// TUNE DAC
// The string's design point, which the bench takes from the generator of the DAC netlist. Taps are
// geometric in the conductance of the vcr's law at tt, between the bottom replica's and vdd's overdrive.
parameter real string_bottom = -0.0404;
parameter real string_top = 0.3686;
parameter real string_g0 = 140e-6 from (0:inf);
parameter real string_slope = 7.594e-3 from (0:inf);
parameter real string_knee = 0.045 from (0:inf);
parameter real string_shift = 0.006;
parameter real dac_bottom = 0.49;                 // vbot above vcm at this corner

real code, threshold, ratio, g_code, veff, fraction, vbot, vgs, overdrive, g_channel;
real across, channel_mean, shortfall, difference, limit, shape, follow, buffer_shape, wn_level, source_gate;
real follower_excess;

// EKV's interpolation of the channel conductance at zero drain-source voltage, weak to strong inversion
analog function real overdrive_of;
    input x, knee;
    real x, knee;
    begin
        if (x/knee > 40.0)
            overdrive_of = x;
        else if (x/knee < -40.0)
            overdrive_of = knee*exp(2.0*x/knee);
        else
            overdrive_of = knee*ln(1.0 + exp(x/knee))/(1.0 + exp(-x/knee));
    end
endfunction

// the string generator's own conductance law, which set the taps
analog function real softplus;
    input x, knee;
    real x, knee;
    begin
        if (x/knee > 40.0)
            softplus = x;
        else
            softplus = knee*ln(1.0 + exp(x/knee));
    end
endfunction

analog begin
    // CODE
    threshold = 0.5*V(vdd, vss);
    code = 0.0;
    if (V(c5, vss) > threshold) code = code + 32.0;
    if (V(c4, vss) > threshold) code = code + 16.0;
    if (V(c3, vss) > threshold) code = code + 8.0;
    if (V(c2, vss) > threshold) code = code + 4.0;
    if (V(c1, vss) > threshold) code = code + 2.0;
    if (V(c0, vss) > threshold) code = code + 1.0;

    // GEOMETRIC STRING
    ratio = pow(string_slope*softplus(string_top - string_shift, string_knee)/string_g0, 1.0/63.0);
    g_code = string_g0*pow(ratio, code);
    veff = string_shift + string_knee*ln(exp(g_code/(string_slope*string_knee)) - 1.0);
    fraction = (veff - string_bottom)/(string_top - string_bottom);
    vbot = V(vcm, vss) + dac_bottom;
    V(vc, vss) <+ vbot + (V(vdd, vss) - vbot)*fraction;

    // TRIODE RESISTOR
    // vc is the gate's DC. The gate falls short of the channel's mean by what the bootstrap does not carry.
    across = V(wn, out);
    channel_mean = 0.5*(V(wn, vcm) + V(out, vcm));
    I(mean_lag, vss) <+ V(mean_lag, vss) - channel_mean + bootstrap_tau*ddt(V(mean_lag, vss));
    shortfall = channel_mean - bootstrap_fraction*(channel_mean - V(mean_lag, vss));
    vgs = V(vc, vcm) - shortfall - vcr_body*channel_mean;
    overdrive = overdrive_of(vgs - vcr_vt, vcr_knee);
    g_channel = vcr_slope*overdrive/(1.0 + vcr_theta*overdrive);
    I(wn, out) <+ g_channel*across*(1.0 + vcr_k1*abs(across) + vcr_k3*across*across);
    I(wn, out) <+ c_bridge*ddt(V(wn, out));

    // OTA
    I(drive, vss) <+ V(drive, vss) - V(out, vin2) + gm_tau*ddt(V(drive, vss));
    difference = V(drive, vss);
    if (abs(difference) <= ota_range)
        shape = difference*(1.0 + ota_k2*difference + ota_k3*difference*difference);
    else begin
        limit = (difference > 0.0) ? ota_range : -ota_range;
        shape = limit*(1.0 + ota_k2*limit + ota_k3*limit*limit)
            + (1.0 + 2.0*ota_k2*limit + 3.0*ota_k3*limit*limit)*(difference - limit);
    end
    I(z, vss) <+ -gm*shape;
    I(z, vss) <+ g_z*V(z, vcm);
    I(z, vss) <+ c_z*ddt(V(z, vss));
    I(z, vin3) <+ c_two*ddt(V(z, vin3));

    // INVERTING BUFFER
    // M6 drives wn from z, and M5 loads it, more weakly above the corner where its gate follows wn.
    // Currents return to vss as in the supplies of the circuit, and vcm only sets the levels, because
    // the vcm pin is a high-impedance reference.
    // M5's gate sits at (1 - buffer_g_high/buffer_g_low) (wn - gate_lag) about its rest.
    I(push, vss) <+ V(push, vss) - V(z, vcm) + buffer_tau*ddt(V(push, vss));
    wn_level = V(wn, vcm);
    source_gate = (buffer_g_high*wn_level + (buffer_g_low - buffer_g_high)*V(gate_lag, vss))/buffer_g_low;
    I(gate_lag, vss) <+ V(gate_lag, vss) - wn_level
        + buffer_gate_tau*ddt(V(gate_lag, vss) + follower_gate_charge*source_gate*source_gate);
    follow = V(push, vss);
    if (follow < buffer_overdrive)
        buffer_shape = follow - follow*follow/(2.0*buffer_overdrive);
    else
        buffer_shape = 0.5*buffer_overdrive;
    if (source_gate > -follower_overdrive)
        follower_excess = source_gate*source_gate/(2.0*follower_overdrive);
    else
        follower_excess = -0.5*follower_overdrive - source_gate;
    I(wn, vss) <+ buffer_gm*buffer_shape + buffer_g_low*follower_excess - buffer_cross*follow*wn_level;
    I(wn, vss) <+ buffer_g_high*V(wn, vcm) + (buffer_g_low - buffer_g_high)*V(gate_lag, vss);
    I(wn, vss) <+ c_wn*ddt(V(wn, vss));

    // OUT
    I(out, vin1) <+ c_one*ddt(V(out, vin1));
    I(out, vin2) <+ c_in*ddt(V(out, vin2));
    I(out, vss) <+ c_out*ddt(V(out, vss));
end

endmodule
