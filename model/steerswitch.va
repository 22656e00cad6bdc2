// =============================================================================
// steerswitch.va    equivalent circuit of the T/R switch at one corner
// =============================================================================
// Each switch is a channel conductance with its capacitance branches blended
// between the off and the on state by how far the channel conducts. Gates,
// wells and M2's drain and source are real nodes behind their bias resistors,
// so the bias time constants and the AC-floating bias come out of the network.
// Every parameter is written by model/bench.py from block runs at the corner.

`include "constants.vams"
`include "disciplines.vams"

// -----------------------------------------------------------------------------
// Smooth functions
// -----------------------------------------------------------------------------
`define SIGMOID(x, w)   (0.5 * (1 + tanh((x) / (2 * (w)))))

// A device branch: capacitance blended by the state s, and an RF loss that a
// series capacitor keeps from carrying DC, because the loss was measured at
// 2.44 GHz and the device draws no DC between these terminals.
`define BRANCH(a, b, n, g_off, g_on, c_off, c_on, s) \
    I(a, n) <+ (g_off + (s) * (g_on - g_off)) * V(a, n); \
    I(n, b) <+ ddt(block_ratio * max(g_off, g_on) / omega_rf * V(n, b)); \
    I(a, b) <+ ddt((c_off + (s) * (c_on - c_off)) * V(a, b));

// Forward less reverse inversion charge, so the channel is symmetric, is linear
// in its drain-source voltage near zero and saturates beyond the overdrive. The
// body term steepens both charges, so 1 + kb divides it out of the conductance
// at zero drain-source voltage. Velocity saturation divides the whole by
// 1 + |Vds| / vc. The charges are module variables of each device, because the
// OpenVAF-reloaded on this machine linearised a shared analog function with
// local variables wrongly once it was called for three devices.
`define CHANNEL(xa, xb, k, theta, kb, vds, vc) \
    (0.5 * (k) * ((xb) * (xb) - (xa) * (xa)) / ((1 + (kb)) * (1 + 0.5 * (theta) * ((xa) + (xb)))) \
     / (1 + (sqrt((vds) * (vds) + 1e-6) - 1e-3) / (vc)))

module steerswitch(ANT, TX, RX, TXEN, RXEN, VDD33, VDD18, VSS);
    inout ANT, TX, RX, TXEN, RXEN, VDD33, VDD18, VSS;
    electrical ANT, TX, RX, TXEN, RXEN, VDD33, VDD18, VSS;

    // core side of the pad runs
    electrical tx_c, ant_c, rx_c;
    // switch nodes
    electrical g1, pw1, dnw1, d2, s2, g2, pw2, dnw2, g3;
    // tank and Le
    electrical tank_mid, tank_i, le_mid, le_i;
    // series nodes of the device losses
    electrical l1ab, l1ag, l1aw, l1bg, l1bw, l1gw, l2ab, l2ag, l2aw, l2bg, l2bw, l2gw;
    electrical l3ab, l3ag, l3bg;
    // control states, each a normalised voltage on a unit conductance
    electrical tx_ls, rx_ls, drive_tx, drive_rx, rep_gtx, rep_grx, rep_brx;

    // -------------------------------------------------------------------------
    // Pad runs, tank and Le
    // -------------------------------------------------------------------------
    parameter real rpad_tx  = 0.3;
    parameter real rpad_ant = 0.3;
    parameter real rpad_rx  = 0.3;
    parameter real cpad_tx  = 40f;
    parameter real cpad_ant = 40f;
    parameter real cpad_rx  = 40f;
    parameter real ld       = 11.75n;
    parameter real rtank    = 18.0;
    // Le from ANT to VSS: series L and R with a shunt loss and capacitance.
    // The shunt loss carries DC too, so rle is set that the branch has the
    // inductor's DC resistance.
    parameter real le       = 5.8n;
    parameter real rle      = 3.55;
    parameter real gle      = 0.3m;
    parameter real cle      = 0.1p;

    // -------------------------------------------------------------------------
    // Channels: G = k x / (1 + theta x) near zero drain-source voltage, with
    // x = softplus(Vg - Vs - vt - kb (Vs - Vbody))
    // -------------------------------------------------------------------------
    parameter real m1_theta = 0.0;
    parameter real m2_theta = 0.0;
    parameter real m3_theta = 0.0;
    parameter real m1_k  = 0.1;
    parameter real m1_vt = 0.7;
    parameter real m1_kb = 0.0;
    parameter real m2_k  = 0.1;
    parameter real m2_vt = 0.7;
    parameter real m2_kb = 0.0;
    parameter real m3_k  = 0.03;
    parameter real m3_vt = 0.7;
    parameter real m3_kb = 0.0;
    parameter real vsmooth = 0.05;
    // The capacitances move from their off to their on values as the channel
    // inverts and are flat in strong inversion, so the RF ripple on the gate
    // of an on switch leaves them alone.
    parameter real cap_onset = 0.1;
    // drain-source voltage at which velocity saturation halves each channel
    parameter real m1_vc = 1e3;
    parameter real m2_vc = 1e3;
    parameter real m3_vc = 1e3;

    // -------------------------------------------------------------------------
    // Device capacitance and loss branches, off and on (S and F)
    // -------------------------------------------------------------------------
    parameter real omega_rf    = 1.5331e10;
    parameter real block_ratio = 20;
    // M1: a = TX, b = ANT, g = g1, w = pw1
    parameter real m1_ab_g_off = 0, m1_ab_c_off = 0, m1_ab_c_on = 0;
    parameter real m1_ag_g_off = 0, m1_ag_c_off = 0, m1_ag_g_on = 0, m1_ag_c_on = 0;
    parameter real m1_aw_g_off = 0, m1_aw_c_off = 0, m1_aw_g_on = 0, m1_aw_c_on = 0;
    parameter real m1_bg_g_off = 0, m1_bg_c_off = 0, m1_bg_g_on = 0, m1_bg_c_on = 0;
    parameter real m1_bw_g_off = 0, m1_bw_c_off = 0, m1_bw_g_on = 0, m1_bw_c_on = 0;
    parameter real m1_gw_g_off = 0, m1_gw_c_off = 0, m1_gw_g_on = 0, m1_gw_c_on = 0;
    // M2: a = d2, b = s2, g = g2, w = pw2
    parameter real m2_ab_g_off = 0, m2_ab_c_off = 0, m2_ab_c_on = 0;
    parameter real m2_ag_g_off = 0, m2_ag_c_off = 0, m2_ag_g_on = 0, m2_ag_c_on = 0;
    parameter real m2_aw_g_off = 0, m2_aw_c_off = 0, m2_aw_g_on = 0, m2_aw_c_on = 0;
    parameter real m2_bg_g_off = 0, m2_bg_c_off = 0, m2_bg_g_on = 0, m2_bg_c_on = 0;
    parameter real m2_bw_g_off = 0, m2_bw_c_off = 0, m2_bw_g_on = 0, m2_bw_c_on = 0;
    parameter real m2_gw_g_off = 0, m2_gw_c_off = 0, m2_gw_g_on = 0, m2_gw_c_on = 0;
    // M3: a = RX, b = VSS (source and body), g = g3
    parameter real m3_ab_g_off = 0, m3_ab_c_off = 0, m3_ab_c_on = 0;
    parameter real m3_ag_g_off = 0, m3_ag_c_off = 0, m3_ag_g_on = 0, m3_ag_c_on = 0;
    parameter real m3_bg_g_off = 0, m3_bg_c_off = 0, m3_bg_g_on = 0, m3_bg_c_on = 0;

    // -------------------------------------------------------------------------
    // Junctions: I = is * (exp(V / vj) - 1), p-well anode
    // -------------------------------------------------------------------------
    parameter real m1_is_a = 1e-15, m1_is_b = 1e-15, m1_vj = 0.03;
    parameter real m2_is_a = 1e-15, m2_is_b = 1e-15, m2_vj = 0.03;
    parameter real w1_is = 1e-15, w1_vj = 0.03;
    parameter real w2_is = 1e-15, w2_vj = 0.03;

    // -------------------------------------------------------------------------
    // Bias resistors, blocking and balance capacitors, well cards
    // -------------------------------------------------------------------------
    parameter real rg1 = 20k, rb1 = 40k, rd1 = 40k;
    parameter real rg2 = 20k, rb2 = 20k, rd2 = 20k;
    parameter real rs1 = 10k, rs2 = 10k, rg3 = 20k;
    parameter real c1 = 9p, c2 = 9p, cbal = 45f;
    parameter real w1_c = 0, w1_g = 0, w1s_c = 0, w1s_g = 0;
    parameter real w2_c = 0, w2_g = 0, w2s_c = 0, w2s_g = 0;

    // -------------------------------------------------------------------------
    // Extracted wiring, summed by net pair (F)
    // -------------------------------------------------------------------------
    parameter real cw_ant_tx = 0, cw_ant_gnd = 0, cw_ant_d2 = 0, cw_ant_g1 = 0, cw_ant_g2 = 0;
    parameter real cw_ant_pw1 = 0, cw_ant_dnw1 = 0;
    parameter real cw_tx_gnd = 0, cw_tx_g1 = 0, cw_tx_pw1 = 0, cw_tx_dnw1 = 0;
    parameter real cw_rx_gnd = 0, cw_rx_s2 = 0, cw_rx_g3 = 0;
    parameter real cw_g1_gnd = 0, cw_g1_pw1 = 0, cw_g1_dnw1 = 0;
    parameter real cw_pw1_dnw1 = 0, cw_pw1_gnd = 0, cw_dnw1_gnd = 0;
    parameter real cw_d2_gnd = 0, cw_d2_s2 = 0, cw_d2_g2 = 0, cw_d2_pw2 = 0, cw_d2_dnw2 = 0;
    parameter real cw_s2_gnd = 0, cw_s2_g2 = 0, cw_s2_pw2 = 0, cw_s2_dnw2 = 0;
    parameter real cw_g2_gnd = 0, cw_g2_pw2 = 0, cw_g2_dnw2 = 0;
    parameter real cw_pw2_dnw2 = 0, cw_pw2_gnd = 0, cw_dnw2_gnd = 0;
    parameter real cw_g3_gnd = 0;

    // -------------------------------------------------------------------------
    // Control chain and interlock
    // -------------------------------------------------------------------------
    parameter real vdd18_present = 1.0;
    parameter real vpin_smooth   = 0.05;
    parameter real tau_shift     = 1n;
    parameter real tau_drive     = 1n;
    parameter real tau_fast      = 2n;
    parameter real tau_rep_gtx   = 40n;
    parameter real th_rep_gtx    = 0.2;
    parameter real tau_rep_grx   = 30n;
    parameter real th_rep_grx    = 0.2;
    parameter real tau_rep_brx   = 30n;
    parameter real th_rep_brx    = 0.8;
    parameter real state_smooth  = 0.02;

    // operating-point outputs
    (*desc="M1 channel conductance", units="S"*)   real gch1;
    (*desc="M2 channel conductance", units="S"*)   real gch2;
    (*desc="M3 channel conductance", units="S"*)   real gch3;
    (*desc="M1 gate", units="V"*)                  real v_g1;
    (*desc="M2 gate", units="V"*)                  real v_g2;
    (*desc="M2 drain", units="V"*)                 real v_d2;
    (*desc="M2 source", units="V"*)                real v_s2;
    (*desc="M1 drain", units="V"*)                 real v_tx;
    (*desc="M1 source", units="V"*)                real v_ant;

    real vdd, present, pin_tx, pin_rx, on_tx, on_rx;
    real gtx_off, grx_off, brx_on, tau;
    real vgtx, vgrx, vbrx;
    real vmid, s1, s2on, s3;
    real x1a, x1b, x2a, x2b, x3a, x3b, x1m, x2m, x3m;

    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40)
                softplus = x;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    analog function real conductance;
        input x, k, theta;
        real x, k, theta;
        begin
            conductance = k * x / (1 + theta * x);
        end
    endfunction

    analog begin
        vdd = V(VDD33, VSS);

        // ---------------------------------------------------------------------
        // Pins to mode
        // ---------------------------------------------------------------------
        present = `SIGMOID(V(VDD18, VSS) - vdd18_present, vpin_smooth);
        pin_tx  = present * `SIGMOID(V(TXEN, VSS) - 0.5 * V(VDD18, VSS), vpin_smooth);
        pin_rx  = present * `SIGMOID(V(RXEN, VSS) - 0.5 * V(VDD18, VSS), vpin_smooth) * (1 - pin_tx);

        // decode and level shift
        I(tx_ls) <+ V(tx_ls) - pin_tx;
        I(tx_ls) <+ ddt(tau_shift * V(tx_ls));
        I(rx_ls) <+ V(rx_ls) - pin_rx;
        I(rx_ls) <+ ddt(tau_shift * V(rx_ls));

        // ---------------------------------------------------------------------
        // Interlock
        // ---------------------------------------------------------------------
        gtx_off = `SIGMOID(th_rep_gtx - V(rep_gtx), state_smooth);
        grx_off = `SIGMOID(th_rep_grx - V(rep_grx), state_smooth);
        brx_on  = `SIGMOID(V(rep_brx) - th_rep_brx, state_smooth);
        on_tx = V(tx_ls) * grx_off * brx_on;
        on_rx = V(rx_ls) * (1 - V(tx_ls)) * gtx_off;

        // drivers
        I(drive_tx) <+ V(drive_tx) - on_tx;
        I(drive_tx) <+ ddt(tau_drive * V(drive_tx));
        I(drive_rx) <+ V(drive_rx) - on_rx;
        I(drive_rx) <+ ddt(tau_drive * V(drive_rx));

        // Replicas follow their control fast on the edge that turns their
        // switch on and slowly on the edge that turns it off. The time constant
        // sits in the conductance, because as a charge tau(V) * V it would give
        // a negative capacitance where tau changes.
        tau = tau_rep_gtx + (tau_fast - tau_rep_gtx)
              * `SIGMOID(V(drive_tx) - V(rep_gtx), state_smooth);
        I(rep_gtx) <+ (V(rep_gtx) - V(drive_tx)) * tau_fast / tau;
        I(rep_gtx) <+ ddt(tau_fast * V(rep_gtx));
        tau = tau_rep_grx + (tau_fast - tau_rep_grx)
              * `SIGMOID(V(drive_rx) - V(rep_grx), state_smooth);
        I(rep_grx) <+ (V(rep_grx) - V(drive_rx)) * tau_fast / tau;
        I(rep_grx) <+ ddt(tau_fast * V(rep_grx));
        tau = tau_rep_brx + (tau_fast - tau_rep_brx)
              * `SIGMOID(V(rep_brx) - (1 - V(drive_rx)), state_smooth);
        I(rep_brx) <+ (V(rep_brx) - (1 - V(drive_rx))) * tau_fast / tau;
        I(rep_brx) <+ ddt(tau_fast * V(rep_brx));

        vgtx = vdd * V(drive_tx);
        vgrx = vdd * V(drive_rx);
        vbrx = vdd * (1 - V(drive_rx));

        // ---------------------------------------------------------------------
        // Pad runs
        // ---------------------------------------------------------------------
        I(TX, tx_c)   <+ V(TX, tx_c) / rpad_tx;
        I(ANT, ant_c) <+ V(ANT, ant_c) / rpad_ant;
        I(RX, rx_c)   <+ V(RX, rx_c) / rpad_rx;
        I(tx_c, VSS)  <+ ddt(cpad_tx * V(tx_c, VSS));
        I(ant_c, VSS) <+ ddt(cpad_ant * V(ant_c, VSS));
        I(rx_c, VSS)  <+ ddt(cpad_rx * V(rx_c, VSS));

        // ---------------------------------------------------------------------
        // Tank, Ld with its series loss across M1
        // ---------------------------------------------------------------------
        // The state node carries the inductor current times 50 ohm, so that
        // its tolerance is a voltage's.
        I(tx_c, tank_mid) <+ V(tank_i) / 50;
        I(tank_i) <+ -V(tx_c, tank_mid);
        I(tank_i) <+ ddt(ld / 50 * V(tank_i));
        I(tank_mid, ant_c) <+ V(tank_mid, ant_c) / rtank;

        // ---------------------------------------------------------------------
        // Le, antenna shunt inductor at the pad
        // ---------------------------------------------------------------------
        I(ANT, le_mid) <+ V(le_i) / 50;
        I(le_i) <+ -V(ANT, le_mid);
        I(le_i) <+ ddt(le / 50 * V(le_i));
        I(le_mid, VSS) <+ V(le_mid, VSS) / rle;

        // The shunt is written on V(ANT) - V(VSS) on purpose. With V(ANT, VSS),
        // or with the loss behind its own blocking capacitor, OpenVAF compiled
        // a model that was not symmetric or stalled in transient
        // (doc/notes/model-openvaf-reactive.rst).
        I(ANT, VSS) <+ gle * (V(ANT) - V(VSS)) + ddt(cle * (V(ANT) - V(VSS)));

        // ---------------------------------------------------------------------
        // Bias resistors
        // ---------------------------------------------------------------------
        I(g1, VSS)    <+ (V(g1, VSS) - vgtx) / rg1;
        I(pw1, VSS)   <+ V(pw1, VSS) / rb1;
        I(dnw1, VDD33) <+ V(dnw1, VDD33) / rd1;
        I(g2, VSS)    <+ (V(g2, VSS) - vgrx) / rg2;
        I(pw2, VSS)   <+ V(pw2, VSS) / rb2;
        I(dnw2, VDD33) <+ V(dnw2, VDD33) / rd2;
        I(d2, VSS)    <+ (V(d2, VSS) - vbrx) / rs1;
        I(s2, VSS)    <+ (V(s2, VSS) - vbrx) / rs2;
        I(g3, VSS)    <+ (V(g3, VSS) - vbrx) / rg3;

        // ---------------------------------------------------------------------
        // Blocking, balance and well capacitors
        // ---------------------------------------------------------------------
        I(ant_c, d2) <+ ddt(c1 * V(ant_c, d2));
        I(rx_c, s2)  <+ ddt(c2 * V(rx_c, s2));
        I(g2, d2)    <+ ddt(cbal * V(g2, d2));
        I(pw1, dnw1) <+ w1_g * V(pw1, dnw1) + ddt(w1_c * V(pw1, dnw1));
        I(dnw1, VSS) <+ w1s_g * V(dnw1, VSS) + ddt(w1s_c * V(dnw1, VSS));
        I(pw2, dnw2) <+ w2_g * V(pw2, dnw2) + ddt(w2_c * V(pw2, dnw2));
        I(dnw2, VSS) <+ w2s_g * V(dnw2, VSS) + ddt(w2s_c * V(dnw2, VSS));

        // ---------------------------------------------------------------------
        // M1, TX series switch
        // ---------------------------------------------------------------------
        vmid = 0.5 * (V(tx_c, VSS) + V(ant_c, VSS));
        x1m = softplus(V(g1, VSS) - vmid - m1_vt - m1_kb * (vmid - V(pw1, VSS)), vsmooth);
        gch1 = conductance(x1m, m1_k, m1_theta);
        s1 = 1 - exp(-x1m / cap_onset);
        x1a = softplus(V(g1, VSS) - V(tx_c, VSS) - m1_vt - m1_kb * (V(tx_c, VSS) - V(pw1, VSS)), vsmooth);
        x1b = softplus(V(g1, VSS) - V(ant_c, VSS) - m1_vt - m1_kb * (V(ant_c, VSS) - V(pw1, VSS)), vsmooth);
        I(tx_c, ant_c) <+ `CHANNEL(x1a, x1b, m1_k, m1_theta, m1_kb, V(tx_c, ant_c), m1_vc);
        `BRANCH(tx_c,  ant_c, l1ab, m1_ab_g_off, 0,           m1_ab_c_off, m1_ab_c_on, s1)
        `BRANCH(tx_c,  g1,    l1ag, m1_ag_g_off, m1_ag_g_on,  m1_ag_c_off, m1_ag_c_on, s1)
        `BRANCH(tx_c,  pw1,   l1aw, m1_aw_g_off, m1_aw_g_on,  m1_aw_c_off, m1_aw_c_on, s1)
        `BRANCH(ant_c, g1,    l1bg, m1_bg_g_off, m1_bg_g_on,  m1_bg_c_off, m1_bg_c_on, s1)
        `BRANCH(ant_c, pw1,   l1bw, m1_bw_g_off, m1_bw_g_on,  m1_bw_c_off, m1_bw_c_on, s1)
        `BRANCH(g1,    pw1,   l1gw, m1_gw_g_off, m1_gw_g_on,  m1_gw_c_off, m1_gw_c_on, s1)
        I(pw1, tx_c)   <+ m1_is_a * (limexp(V(pw1, tx_c) / m1_vj) - 1);
        I(pw1, ant_c)  <+ m1_is_b * (limexp(V(pw1, ant_c) / m1_vj) - 1);
        I(pw1, dnw1)   <+ w1_is * (limexp(V(pw1, dnw1) / w1_vj) - 1);

        // ---------------------------------------------------------------------
        // M2, RX series switch
        // ---------------------------------------------------------------------
        vmid = 0.5 * (V(d2, VSS) + V(s2, VSS));
        x2m = softplus(V(g2, VSS) - vmid - m2_vt - m2_kb * (vmid - V(pw2, VSS)), vsmooth);
        gch2 = conductance(x2m, m2_k, m2_theta);
        s2on = 1 - exp(-x2m / cap_onset);
        x2a = softplus(V(g2, VSS) - V(d2, VSS) - m2_vt - m2_kb * (V(d2, VSS) - V(pw2, VSS)), vsmooth);
        x2b = softplus(V(g2, VSS) - V(s2, VSS) - m2_vt - m2_kb * (V(s2, VSS) - V(pw2, VSS)), vsmooth);
        I(d2, s2) <+ `CHANNEL(x2a, x2b, m2_k, m2_theta, m2_kb, V(d2, s2), m2_vc);
        `BRANCH(d2, s2,  l2ab, m2_ab_g_off, 0,           m2_ab_c_off, m2_ab_c_on, s2on)
        `BRANCH(d2, g2,  l2ag, m2_ag_g_off, m2_ag_g_on,  m2_ag_c_off, m2_ag_c_on, s2on)
        `BRANCH(d2, pw2, l2aw, m2_aw_g_off, m2_aw_g_on,  m2_aw_c_off, m2_aw_c_on, s2on)
        `BRANCH(s2, g2,  l2bg, m2_bg_g_off, m2_bg_g_on,  m2_bg_c_off, m2_bg_c_on, s2on)
        `BRANCH(s2, pw2, l2bw, m2_bw_g_off, m2_bw_g_on,  m2_bw_c_off, m2_bw_c_on, s2on)
        `BRANCH(g2, pw2, l2gw, m2_gw_g_off, m2_gw_g_on,  m2_gw_c_off, m2_gw_c_on, s2on)
        I(pw2, d2)   <+ m2_is_a * (limexp(V(pw2, d2) / m2_vj) - 1);
        I(pw2, s2)   <+ m2_is_b * (limexp(V(pw2, s2) / m2_vj) - 1);
        I(pw2, dnw2) <+ w2_is * (limexp(V(pw2, dnw2) / w2_vj) - 1);

        // ---------------------------------------------------------------------
        // M3, RX shunt switch
        // ---------------------------------------------------------------------
        vmid = 0.5 * V(rx_c, VSS);
        x3m = softplus(V(g3, VSS) - vmid - m3_vt - m3_kb * vmid, vsmooth);
        gch3 = conductance(x3m, m3_k, m3_theta);
        s3 = 1 - exp(-x3m / cap_onset);
        x3a = softplus(V(g3, VSS) - V(rx_c, VSS) - m3_vt - m3_kb * V(rx_c, VSS), vsmooth);
        x3b = softplus(V(g3, VSS) - m3_vt, vsmooth);
        I(rx_c, VSS) <+ `CHANNEL(x3a, x3b, m3_k, m3_theta, m3_kb, V(rx_c, VSS), m3_vc);
        `BRANCH(rx_c, VSS, l3ab, m3_ab_g_off, 0,           m3_ab_c_off, m3_ab_c_on, s3)
        `BRANCH(rx_c, g3,  l3ag, m3_ag_g_off, m3_ag_g_on,  m3_ag_c_off, m3_ag_c_on, s3)
        `BRANCH(VSS,  g3,  l3bg, m3_bg_g_off, m3_bg_g_on,  m3_bg_c_off, m3_bg_c_on, s3)

        // ---------------------------------------------------------------------
        // Extracted wiring
        // ---------------------------------------------------------------------
        I(ant_c, tx_c) <+ ddt(cw_ant_tx * V(ant_c, tx_c));
        I(ant_c, VSS)  <+ ddt(cw_ant_gnd * V(ant_c, VSS));
        I(ant_c, d2)   <+ ddt(cw_ant_d2 * V(ant_c, d2));
        I(ant_c, g1)   <+ ddt(cw_ant_g1 * V(ant_c, g1));
        I(ant_c, g2)   <+ ddt(cw_ant_g2 * V(ant_c, g2));
        I(ant_c, pw1)  <+ ddt(cw_ant_pw1 * V(ant_c, pw1));
        I(ant_c, dnw1) <+ ddt(cw_ant_dnw1 * V(ant_c, dnw1));
        I(tx_c, VSS)   <+ ddt(cw_tx_gnd * V(tx_c, VSS));
        I(tx_c, g1)    <+ ddt(cw_tx_g1 * V(tx_c, g1));
        I(tx_c, pw1)   <+ ddt(cw_tx_pw1 * V(tx_c, pw1));
        I(tx_c, dnw1)  <+ ddt(cw_tx_dnw1 * V(tx_c, dnw1));
        I(rx_c, VSS)   <+ ddt(cw_rx_gnd * V(rx_c, VSS));
        I(rx_c, s2)    <+ ddt(cw_rx_s2 * V(rx_c, s2));
        I(rx_c, g3)    <+ ddt(cw_rx_g3 * V(rx_c, g3));
        I(g1, VSS)     <+ ddt(cw_g1_gnd * V(g1, VSS));
        I(g1, pw1)     <+ ddt(cw_g1_pw1 * V(g1, pw1));
        I(g1, dnw1)    <+ ddt(cw_g1_dnw1 * V(g1, dnw1));
        I(pw1, dnw1)   <+ ddt(cw_pw1_dnw1 * V(pw1, dnw1));
        I(pw1, VSS)    <+ ddt(cw_pw1_gnd * V(pw1, VSS));
        I(dnw1, VSS)   <+ ddt(cw_dnw1_gnd * V(dnw1, VSS));
        I(d2, VSS)     <+ ddt(cw_d2_gnd * V(d2, VSS));
        I(d2, s2)      <+ ddt(cw_d2_s2 * V(d2, s2));
        I(d2, g2)      <+ ddt(cw_d2_g2 * V(d2, g2));
        I(d2, pw2)     <+ ddt(cw_d2_pw2 * V(d2, pw2));
        I(d2, dnw2)    <+ ddt(cw_d2_dnw2 * V(d2, dnw2));
        I(s2, VSS)     <+ ddt(cw_s2_gnd * V(s2, VSS));
        I(s2, g2)      <+ ddt(cw_s2_g2 * V(s2, g2));
        I(s2, pw2)     <+ ddt(cw_s2_pw2 * V(s2, pw2));
        I(s2, dnw2)    <+ ddt(cw_s2_dnw2 * V(s2, dnw2));
        I(g2, VSS)     <+ ddt(cw_g2_gnd * V(g2, VSS));
        I(g2, pw2)     <+ ddt(cw_g2_pw2 * V(g2, pw2));
        I(g2, dnw2)    <+ ddt(cw_g2_dnw2 * V(g2, dnw2));
        I(pw2, dnw2)   <+ ddt(cw_pw2_dnw2 * V(pw2, dnw2));
        I(pw2, VSS)    <+ ddt(cw_pw2_gnd * V(pw2, VSS));
        I(dnw2, VSS)   <+ ddt(cw_dnw2_gnd * V(dnw2, VSS));
        I(g3, VSS)     <+ ddt(cw_g3_gnd * V(g3, VSS));

        v_g1 = V(g1, VSS);
        v_g2 = V(g2, VSS);
        v_d2 = V(d2, VSS);
        v_s2 = V(s2, VSS);
        v_tx = V(tx_c, VSS);
        v_ant = V(ant_c, VSS);
    end
endmodule
