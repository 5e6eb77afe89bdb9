// Seaquad behavioural model

`include "constants.vams"
`include "disciplines.vams"

module seaquad(VDD, VSS, EN, T0, T1, T2, T3, RF, LO0, LO90, LO180, LO270, BBIP, BBIN, BBQP, BBQN);
    inout VDD, VSS, EN, T0, T1, T2, T3, RF, LO0, LO90, LO180, LO270, BBIP, BBIN, BBQP, BBQN;
    electrical VDD, VSS, EN, T0, T1, T2, T3, RF, LO0, LO90, LO180, LO270, BBIP, BBIN, BBQP, BBQN;

    // RF gate node, LO buffer inputs, mixer outputs and follower gates
    electrical rfg, bip, bin, bqp, bqn;
    electrical ip, in, qp, qn;
    electrical gip, gin, gqp, gqn;

    // logic inputs
    parameter real logic_width = 0.02 from (0:inf);
    parameter real code_ref = 8 from [0:15];

    // input network
    parameter real g_rf = 0 from [0:inf);
    parameter real c_rf = 0 from [0:inf);
    parameter real c_blk = 2e-12 from (0:inf);
    parameter real g_rfg = 5e-3 from [0:inf);
    parameter real c_rfg = 0.3e-12 from [0:inf);

    // bias against code: branch current offset and step, gate bias, gm exponent
    parameter real i_offset = 0.2e-3 from (0:inf);
    parameter real i_step = 0.025e-3 from [0:inf);
    parameter real v_gate = 0.5 from (0:inf);
    parameter real v_gate_step = 0.0 from [0:inf);
    parameter real gm_exponent = 0.7 from [0:2];

    // transconductor of one branch at the reference code
    parameter real gm = 5e-3 from (0:inf);
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real i_floor = 1e-6 from (0:inf);

    // commutation
    parameter real lo_width = 0.2 from (0:inf);
    parameter real r_lo = 100 from (0:inf);
    parameter real c_lo = 0.3e-12 from (0:inf);

    // loads and LO filter
    parameter real r_load = 525 from (0:inf);
    parameter real c_load = 0.7e-12 from (0:inf);

    // baseband coupling
    parameter real c_couple = 2e-12 from (0:inf);
    parameter real r_couple = 40e3 from (0:inf);
    parameter real c_gate = 0.1e-12 from [0:inf);
    parameter real v_cm = 1.0 from [0:inf);

    // follower
    parameter real a_follower = 0.85 from (0:inf);
    parameter real r_follower = 150 from (0:inf);
    parameter real c_pin = 30e-15 from [0:inf);
    parameter real v_pin = 0.45 from [0:inf);
    parameter real g_off = 1e-9 from (0:inf);

    real supply, en, code, ratio, scale, i_dc, v_bias;
    real gm_code, g2_code, g3_code, v, i_law, i_branch;
    real s_ip, s_iq;

    analog begin
        supply = V(VDD, VSS);

        // enable and trim code, each a smooth logic threshold at half the supply
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * supply) / logic_width));
        code = 0.5 * (1 + tanh((V(T0, VSS) - 0.5 * supply) / logic_width))
             + 1.0 * (1 + tanh((V(T1, VSS) - 0.5 * supply) / logic_width))
             + 2.0 * (1 + tanh((V(T2, VSS) - 0.5 * supply) / logic_width))
             + 4.0 * (1 + tanh((V(T3, VSS) - 0.5 * supply) / logic_width));

        // bias against code
        ratio = (i_offset + i_step * code) / (i_offset + i_step * code_ref);
        scale = pow(ratio, gm_exponent);
        i_dc = en * (i_offset + i_step * code);
        v_bias = en * (v_gate + v_gate_step * (code - code_ref));
        gm_code = en * gm * scale;
        g2_code = en * g2 * scale / ratio;
        g3_code = en * g3 * scale / (ratio * ratio);

        // input network
        I(RF, VSS) <+ g_rf * V(RF, VSS) + c_rf * ddt(V(RF, VSS));
        I(RF, rfg) <+ c_blk * ddt(V(RF, rfg));
        I(rfg, VSS) <+ g_rfg * (V(rfg, VSS) - v_bias) + c_rfg * ddt(V(rfg, VSS));

        // transconductor law of one branch, held smoothly above zero where the device cuts off
        v = V(rfg, VSS) - v_bias;
        i_law = i_dc + gm_code * v + g2_code * v * v + g3_code * v * v * v;
        i_branch = 0.5 * (i_law + sqrt(i_law * i_law + i_floor * i_floor));

        // LO pins, each a coupling capacitor into a buffer input
        I(LO0, bip) <+ V(LO0, bip) / r_lo;
        I(bip, VSS) <+ c_lo * ddt(V(bip, VSS));
        I(LO180, bin) <+ V(LO180, bin) / r_lo;
        I(bin, VSS) <+ c_lo * ddt(V(bin, VSS));
        I(LO90, bqp) <+ V(LO90, bqp) / r_lo;
        I(bqp, VSS) <+ c_lo * ddt(V(bqp, VSS));
        I(LO270, bqn) <+ V(LO270, bqn) / r_lo;
        I(bqn, VSS) <+ c_lo * ddt(V(bqn, VSS));

        // commutation by the differential LO at each switch pair
        s_ip = 0.5 * (1 + tanh(V(LO0, LO180) / lo_width));
        s_iq = 0.5 * (1 + tanh(V(LO90, LO270) / lo_width));
        I(ip, VSS) <+ s_ip * i_branch;
        I(in, VSS) <+ (1 - s_ip) * i_branch;
        I(qp, VSS) <+ s_iq * i_branch;
        I(qn, VSS) <+ (1 - s_iq) * i_branch;

        // loads with the LO filter
        I(VDD, ip) <+ V(VDD, ip) / r_load;
        I(VDD, in) <+ V(VDD, in) / r_load;
        I(VDD, qp) <+ V(VDD, qp) / r_load;
        I(VDD, qn) <+ V(VDD, qn) / r_load;
        I(ip, VSS) <+ c_load * ddt(V(ip, VSS));
        I(in, VSS) <+ c_load * ddt(V(in, VSS));
        I(qp, VSS) <+ c_load * ddt(V(qp, VSS));
        I(qn, VSS) <+ c_load * ddt(V(qn, VSS));

        // baseband coupling high-pass
        I(ip, gip) <+ c_couple * ddt(V(ip, gip));
        I(in, gin) <+ c_couple * ddt(V(in, gin));
        I(qp, gqp) <+ c_couple * ddt(V(qp, gqp));
        I(qn, gqn) <+ c_couple * ddt(V(qn, gqn));
        I(gip, VSS) <+ (V(gip, VSS) - en * v_cm) / r_couple + c_gate * ddt(V(gip, VSS));
        I(gin, VSS) <+ (V(gin, VSS) - en * v_cm) / r_couple + c_gate * ddt(V(gin, VSS));
        I(gqp, VSS) <+ (V(gqp, VSS) - en * v_cm) / r_couple + c_gate * ddt(V(gqp, VSS));
        I(gqn, VSS) <+ (V(gqn, VSS) - en * v_cm) / r_couple + c_gate * ddt(V(gqn, VSS));

        // followers, each a gain and an output resistance about the operating point
        I(BBIP, VSS) <+ (V(BBIP, VSS) - en * (v_pin + a_follower * (V(gip, VSS) - v_cm)))
                        * (en / r_follower + g_off) + c_pin * ddt(V(BBIP, VSS));
        I(BBIN, VSS) <+ (V(BBIN, VSS) - en * (v_pin + a_follower * (V(gin, VSS) - v_cm)))
                        * (en / r_follower + g_off) + c_pin * ddt(V(BBIN, VSS));
        I(BBQP, VSS) <+ (V(BBQP, VSS) - en * (v_pin + a_follower * (V(gqp, VSS) - v_cm)))
                        * (en / r_follower + g_off) + c_pin * ddt(V(BBQP, VSS));
        I(BBQN, VSS) <+ (V(BBQN, VSS) - en * (v_pin + a_follower * (V(gqn, VSS) - v_cm)))
                        * (en / r_follower + g_off) + c_pin * ddt(V(BBQN, VSS));
    end
endmodule
