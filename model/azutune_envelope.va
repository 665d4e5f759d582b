`include "constants.vams"
`include "disciplines.vams"

module azutune_envelope(code0, code1, code2, vstore, clear, vref, port_mw, det, rep, decision, vss);
    inout code0, code1, code2, vstore, clear, vref, port_mw, det, rep, decision, vss;
    electrical code0, code1, code2, vstore, clear, vref, port_mw, det, rep, decision, vss;
    electrical bit0, bit1, bit2, hold, hold_rep, det_filtered, rep_filtered, preamplified;

    // NETWORK
    parameter real frequency = 915e6;
    parameter real ratio = 2.206 from (0:inf);          // drain resistance over the loop's parallel resistance
    parameter real r_primary = 5.75 from [0:inf);       // carries the drain's DC feed
    parameter real r_loop = 29 from (0:inf);            // secondary loop at the array
    parameter real l_leak = 3.5e-9 from [0:inf);
    parameter real c_fixed = 2.29e-12 from (0:inf);
    parameter real c_unit = 0.34e-12 from [0:inf);      // bit k adds 2^k units
    parameter real eta_net = 0.8 from (0:inf);          // port power over drain power
    parameter real eta_drain = 0.6 from (0:inf);        // drain power over DC power
    parameter real trim0 = 0, trim1 = 0, trim2 = 0, trim3 = 0;   // per-code residual, dB
    parameter real trim4 = 0, trim5 = 0, trim6 = 0, trim7 = 0;
    parameter real tau_array = 2e-9 from (0:inf);

    // CODE LINES
    parameter real code_threshold = 0.9;
    parameter real code_width = 0.05 from (0:inf);

    // DETECTOR
    parameter real det_offset = 0.3;                    // settled hold against port amplitude
    parameter real det_gain = 0.4;
    parameter real rep_level = 0.8;                     // replica hold at vref_nominal
    parameter real vref_nominal = 1.64;
    parameter real det_vref = 0.582;                    // ladder taps, 12 and 18.62 of 20.62 units
    parameter real rep_vref = 0.903;
    parameter real c_hold = 1e-12 from (0:inf);
    parameter real decay_rate = 18e6 from (0:inf);      // sink current over hold capacitance, V/s
    parameter real v_slope = 0.04 from (0:inf);         // follower's charging slope
    parameter real tau_replica = 0.5e-9 from (0:inf);
    parameter real tau_filter = 1e-9 from (0:inf);
    parameter real r_reset = 300 from (0:inf);
    parameter real clear_threshold = 0.9;

    // COMPARATOR
    parameter real tau_compare = 2.5e-9 from (0:inf);   // preamplifier's output pole
    parameter real compare_offset = 0;                  // referred to det minus rep

    real omega, g, bits[0:2], capacitance, reactance, q, r_parallel, r_drain;
    real v_drain, p_drain, i_dc, trim, weight, p_port, amplitude;
    real hold_target, rep_target, x, charge, tie;
    integer k;

    analog begin
        omega = `M_TWO_PI*frequency;
        g = 1e-3;

        // ARRAY SETTLING
        // Each bit's share follows its code line through a first-order lag.
        I(bit0) <+ g*(V(bit0) - 0.5*(1 + tanh((V(code0, vss) - code_threshold)/code_width)));
        I(bit0) <+ ddt(g*tau_array*V(bit0));
        I(bit1) <+ g*(V(bit1) - 0.5*(1 + tanh((V(code1, vss) - code_threshold)/code_width)));
        I(bit1) <+ ddt(g*tau_array*V(bit1));
        I(bit2) <+ g*(V(bit2) - 0.5*(1 + tanh((V(code2, vss) - code_threshold)/code_width)));
        I(bit2) <+ ddt(g*tau_array*V(bit2));
        bits[0] = V(bit0);
        bits[1] = V(bit1);
        bits[2] = V(bit2);

        // SERIES TO PARALLEL
        capacitance = c_fixed + c_unit*(bits[0] + 2*bits[1] + 4*bits[2]);
        reactance = 1/(omega*capacitance) - omega*l_leak;
        q = reactance/r_loop;
        r_parallel = r_loop*(1 + q*q);
        r_drain = ratio*r_parallel;

        // CLASS-E STAGE
        // The feed current drops r_primary*i_dc before the drain, and i_dc = 1.365*v_drain/(eta_drain*r_drain),
        // so the drain level has a closed form.
        v_drain = max(V(vstore, vss), 0)/(1 + 1.365*r_primary/(eta_drain*r_drain));
        p_drain = 1.365*v_drain*v_drain/r_drain;
        i_dc = p_drain/(eta_drain*max(v_drain, 1e-3));
        I(vstore, vss) <+ i_dc;

        // PER-CODE TRIM
        // Interpolated between codes while the bits move, so the lag stays smooth.
        trim = 0;
        for (k = 0; k < 8; k = k + 1) begin
            weight = ((k % 2) ? bits[0] : 1 - bits[0])*(((k/2) % 2) ? bits[1] : 1 - bits[1])*((k/4) ? bits[2] : 1 - bits[2]);
            trim = trim + weight*((k == 0) ? trim0 : (k == 1) ? trim1 : (k == 2) ? trim2 : (k == 3) ? trim3 :
                                  (k == 4) ? trim4 : (k == 5) ? trim5 : (k == 6) ? trim6 : trim7);
        end
        p_port = eta_net*p_drain*pow(10, trim/10);
        V(port_mw, vss) <+ 1e3*p_port;

        // DETECTOR HOLD
        // The follower charges the hold exponentially in its overdrive and the sink discharges it at a
        // fixed slew. Past four slopes the charge grows linearly, which keeps Newton away from overflow.
        amplitude = sqrt(2*50*p_port + 1e-12);   // offset keeps the derivative finite at zero power
        hold_target = det_offset + det_gain*amplitude + det_vref*(V(vref, vss) - vref_nominal);
        rep_target = rep_level + rep_vref*(V(vref, vss) - vref_nominal);
        x = (hold_target - V(hold, vss))/v_slope;
        charge = (x < 4) ? exp(x) - 1 : exp(4)*(x - 3) - 1;
        I(hold, vss) <+ ddt(c_hold*V(hold, vss));
        I(hold, vss) <+ -decay_rate*c_hold*charge;

        // REPLICA AND RESET
        // While clear is high the hold is tied to the replica's hold, the trip level.
        tie = 0.5*(1 + tanh((V(clear, vss) - clear_threshold)/code_width));
        I(hold_rep, vss) <+ ddt(c_hold*V(hold_rep, vss));
        I(hold_rep, vss) <+ c_hold/tau_replica*(V(hold_rep, vss) - rep_target);
        I(hold, hold_rep) <+ tie/r_reset*V(hold, hold_rep);

        // RIPPLE FILTERS
        I(det_filtered, vss) <+ g*(V(det_filtered, vss) - V(hold, vss));
        I(det_filtered, vss) <+ ddt(g*tau_filter*V(det_filtered, vss));
        I(rep_filtered, vss) <+ g*(V(rep_filtered, vss) - V(hold_rep, vss));
        I(rep_filtered, vss) <+ ddt(g*tau_filter*V(rep_filtered, vss));
        V(det, vss) <+ V(det_filtered, vss);
        V(rep, vss) <+ V(rep_filtered, vss);

        // PREAMPLIFIER
        // The latch decides on the sign of decision at the strobe.
        I(preamplified, vss) <+ g*(V(preamplified, vss) - (V(det_filtered, rep_filtered) + compare_offset));
        I(preamplified, vss) <+ ddt(g*tau_compare*V(preamplified, vss));
        V(decision, vss) <+ V(preamplified, vss);
    end
endmodule
