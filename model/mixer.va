// ----------------------------------------------------------------------------
// mixer.va    Behavioural model of the folded-cascode mixer
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module mixer_model(rfp, rfn, lop, lon, ifp, ifn, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical sense, fold_a, fold_b;

    // pins
    parameter real v_rf   = 0.5     from (0:inf);
    parameter real v_lo   = 0.7     from (0:inf);
    parameter real r_rf   = 5e3     from (0:inf);
    parameter real r_lo   = 5e3     from (0:inf);
    parameter real c_rf   = 0.2e-12 from [0:inf);
    parameter real c_lo   = 0.3e-12 from [0:inf);

    // transconductor, one side, about its bias, and the share of its RF
    // current that passes node S while the quad commutates
    parameter real gm1       = 10e-3 from (0:inf);
    parameter real gm2       = 0.0;
    parameter real gm3       = 0.0;
    parameter real node_loss = 1.0   from (0:1];

    // switching quad
    parameter real v_sw = 50e-3 from (0:inf);

    // fold and cascode, one side; i_shunt is the fold node's conductance,
    // the commutating switches' load included, times the cascode's n kT/q
    parameter real i_cascode  = 0.2e-3 from (0:inf);
    parameter real fold_gain  = 1.0    from (0:inf);
    parameter real i_shunt    = 20e-6  from (0:inf);
    parameter real f_fold     = 300e6  from (0:inf);
    parameter real i_knee     = 0.6e-3 from (0:inf);
    parameter real round_knee = 20e-6  from (0:inf);

    // IF load, one side
    parameter real r_load  = 1.75e3  from (0:inf);
    parameter real r_sense = 30e3    from (0:inf);
    parameter real c_out   = 0.1e-12 from [0:inf);

    real vp, vn, ip, in, steer, ia, ib, oa, ob, fold_charge;

    // max(x, 0) with its corner rounded over about s
    analog function real softplus;
        input x, s;
        real x, s;
        begin
            softplus = max(x, 0.0) + s * ln(1.0 + exp(-abs(x) / s));
        end
    endfunction

    // knee of the cascode: the current cannot rise past top
    analog function real knee;
        input x, top, s;
        real x, top, s;
        begin
            knee = x - softplus(x - top, s);
        end
    endfunction

    analog begin
        // pin bias and input capacitance
        I(rfp, vss) <+ (V(rfp, vss) - v_rf) / r_rf + c_rf * ddt(V(rfp, vss));
        I(rfn, vss) <+ (V(rfn, vss) - v_rf) / r_rf + c_rf * ddt(V(rfn, vss));
        I(lop, vss) <+ (V(lop, vss) - v_lo) / r_lo + c_lo * ddt(V(lop, vss));
        I(lon, vss) <+ (V(lon, vss) - v_lo) / r_lo + c_lo * ddt(V(lon, vss));

        // signal current of each transconductor side, past node S
        vp = V(rfp, vss) - v_rf;
        vn = V(rfn, vss) - v_rf;
        ip = node_loss * (gm1 * vp + gm2 * vp * vp + gm3 * vp * vp * vp);
        in = node_loss * (gm1 * vn + gm2 * vn * vn + gm3 * vn * vn * vn);

        // commutation: lop steers ip to side a and in to side b
        steer = tanh(V(lop, lon) / v_sw);
        ia = 0.5 * (1 + steer) * ip + 0.5 * (1 - steer) * in;
        ib = 0.5 * (1 - steer) * ip + 0.5 * (1 + steer) * in;

        // fold: the switch current is taken from the cascode's bias; the
        // cascode's gate-source voltage, in units of n kT/q, is the voltage
        // of fold_a and fold_b, and it cuts off as the current nears zero;
        // the fold node's capacitance puts its pole at f_fold
        fold_charge = (i_cascode + i_shunt) / (2 * `M_PI * f_fold);
        I(fold_a, vss) <+ i_cascode * (limexp(V(fold_a, vss)) - 1) + i_shunt * V(fold_a, vss)
                          + fold_charge * ddt(V(fold_a, vss)) + fold_gain * ia;
        I(fold_b, vss) <+ i_cascode * (limexp(V(fold_b, vss)) - 1) + i_shunt * V(fold_b, vss)
                          + fold_charge * ddt(V(fold_b, vss)) + fold_gain * ib;
        oa = knee(i_cascode * limexp(V(fold_a, vss)), i_knee, round_knee);
        ob = knee(i_cascode * limexp(V(fold_b, vss)), i_knee, round_knee);
        I(vss, ifp) <+ oa;
        I(vss, ifn) <+ ob;

        // loads and common-mode sense
        I(ifp, vss)   <+ V(ifp, vss) / r_load + c_out * ddt(V(ifp, vss));
        I(ifn, vss)   <+ V(ifn, vss) / r_load + c_out * ddt(V(ifn, vss));
        I(ifp, sense) <+ V(ifp, sense) / r_sense;
        I(ifn, sense) <+ V(ifn, sense) / r_sense;
    end
endmodule
