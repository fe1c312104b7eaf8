`timescale 1ps / 1fs

// rf and lo are the emfs of their 50 ohm sources and if is the output about its bias, in volts.
// the equations are those of one side of the differential circuit.
module murmix #(
    parameter real STEP_PS = 0.5
) (
    input real rf_p,
    input real rf_n,
    input real lo_p,
    input real lo_n,
    input logic [2:0] code,
    output real if_p,
    output real if_n
);

  `include "murmix_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP_PS * 1e-12;

  // input network: a series resonance from the source emf to the gate, then the pair
  localparam real W_IN = 2 * PI * INPUT_HZ;
  // the pair's output admittance carries the same resonance, seen through cgd
  localparam real W_PAIR = 2 * PI * PAIR_HZ;
  localparam real W_LO = 2 * PI * LO_HZ;
  localparam real W_IF = 2 * PI * IF_HZ;

  // notch branch of the selected code, from its zero, q and pole
  real l_notch, r_notch, c_tank, c_end, g_end, g_tank, c_shunt;

  always @(code) begin
    real w_zero, w_pole, l_slope, r_series;
    w_zero = 2 * PI * notch_zero_hz(code);
    w_pole = 2 * PI * notch_pole_hz(code);
    l_notch = NOTCH_HENRY;
    r_notch = NOTCH_OHM;
    c_tank = 1 / (l_notch * w_pole * w_pole);
    c_end = 1 / (l_notch * w_zero * w_zero) - c_tank;
    l_slope = 1 / (w_zero * w_zero * c_end * (1 - (w_zero / w_pole) ** 2));
    r_series = w_zero * l_slope / notch_q(code) - r_notch * ((c_end + c_tank) / c_end) ** 2;
    g_end = r_series * (w_zero * c_end) ** 2;
    g_tank = notch_tank_siemens(code);
    c_shunt = notch_shunt_farad(code);
  end

  // state: gate (vg, dvg), pair resonance (pz, dpz), source node (vx), tank (vt, il), if (vif, dvif)
  real vg, dvg, pz, dpz, vx, vt, il, vif, dvif;
  real lo_last, rf_last;

  // 2 re(x e^(j n theta)) from the cosine and sine of n theta, theta being the lo's phase
  function automatic real modulate(input real re, input real im, input real cos_t, input real sin_t);
    return 2 * (re * cos_t - im * sin_t);
  endfunction

  task automatic slopes(input real rf, input real cos1, input real sin1,
                        input real s_vg, s_dvg, s_pz, s_dpz, s_vx, s_vt, s_il, s_vif, s_dvif,
                        output real d_vg, d_dvg, d_pz, d_dpz, d_vx, d_vt, d_il, d_vif, d_dvif);
    real cos2, sin2, i0, di0, id, g2, c2, dc2, h1, g_node, c_node, i_node, i_tank, det;
    cos2 = cos1 * cos1 - sin1 * sin1;
    sin2 = 2 * sin1 * cos1;

    // gate and pair, whose current is modulated at twice the lo
    d_vg = s_dvg;
    d_dvg = W_IN * W_IN * (rf / 2 - s_vg) - W_IN / INPUT_Q * s_dvg;
    i0 = GM_SIEMENS * s_vg;
    di0 = GM_SIEMENS * s_dvg;
    id = i0 + modulate(PAIR_M_RE, PAIR_M_IM, cos2, sin2) * i0
            + modulate(PAIR_N_RE, PAIR_N_IM, cos2, sin2) * di0;

    // pair admittance beyond its conductance and capacitance
    d_pz = s_dpz;
    d_dpz = W_PAIR * W_PAIR * (s_vx - s_pz) - W_PAIR / PAIR_Q * s_dpz;

    // quad: conductance and capacitance at the sources vary at twice the lo, output at the lo
    g2 = modulate(QUAD_G2_RE, QUAD_G2_IM, cos2, sin2);
    c2 = modulate(QUAD_C2_RE, QUAD_C2_IM, cos2, sin2);
    dc2 = 2 * W_LO * modulate(QUAD_C2_RE, QUAD_C2_IM, -sin2, cos2);
    h1 = modulate(QUAD_H_RE, QUAD_H_IM, cos1, sin1);

    // source node and tank, coupled through the end capacitor
    g_node = NODE_SIEMENS + PAIR_SIEMENS + QUAD_G0_SIEMENS + g2 + dc2;
    c_node = NODE_FARAD + PAIR_FARAD + QUAD_FARAD + c_shunt + c2;
    i_node = id - g_node * s_vx - PAIR_B0_SIEMENS * s_pz - PAIR_B1_FARAD * s_dpz - g_end * (s_vx - s_vt);
    i_tank = g_end * (s_vx - s_vt) - g_tank * s_vt - s_il;
    det = (c_node + c_end) * (c_end + c_tank) - c_end * c_end;
    d_vx = ((c_end + c_tank) * i_node + c_end * i_tank) / det;
    d_vt = (c_end * i_node + (c_node + c_end) * i_tank) / det;
    d_il = (s_vt - r_notch * s_il) / l_notch;

    // if stage: second-order low-pass into the pins
    d_vif = s_dvif;
    d_dvif = W_IF * W_IF * (IF_OHM * h1 * s_vx - s_vif) - W_IF / IF_Q * s_dvif;
  endtask

  initial begin
    vg = 0;
    dvg = 0;
    pz = 0;
    dpz = 0;
    vx = 0;
    vt = 0;
    il = 0;
    vif = 0;
    dvif = 0;
    lo_last = 0;
    rf_last = 0;
    if_p = 0;
    if_n = 0;
  end

  // explicit midpoint steps, with the lo phase from the lo emf and its slope
  always #(STEP_PS) begin
    real lo_now, rf_now, rf, cos1, sin1, k_vg, k_dvg, k_pz, k_dpz, k_vx, k_vt, k_il, k_vif, k_dvif;
    real m_vg, m_dvg, m_pz, m_dpz, m_vx, m_vt, m_il, m_vif, m_dvif;
    lo_now = lo_p - lo_n;
    rf_now = rf_p - rf_n;
    rf = (rf_now + rf_last) / 2;
    cos1 = (lo_now + lo_last) / 2 / LO_VOLT;
    sin1 = -(lo_now - lo_last) / DT / (W_LO * LO_VOLT);
    slopes(rf, cos1, sin1, vg, dvg, pz, dpz, vx, vt, il, vif, dvif,
           k_vg, k_dvg, k_pz, k_dpz, k_vx, k_vt, k_il, k_vif, k_dvif);
    slopes(rf, cos1, sin1,
           vg + DT / 2 * k_vg, dvg + DT / 2 * k_dvg, pz + DT / 2 * k_pz, dpz + DT / 2 * k_dpz,
           vx + DT / 2 * k_vx, vt + DT / 2 * k_vt, il + DT / 2 * k_il, vif + DT / 2 * k_vif,
           dvif + DT / 2 * k_dvif,
           m_vg, m_dvg, m_pz, m_dpz, m_vx, m_vt, m_il, m_vif, m_dvif);
    vg += DT * m_vg;
    dvg += DT * m_dvg;
    pz += DT * m_pz;
    dpz += DT * m_dpz;
    vx += DT * m_vx;
    vt += DT * m_vt;
    il += DT * m_il;
    vif += DT * m_vif;
    dvif += DT * m_dvif;
    lo_last = lo_now;
    rf_last = rf_now;
    // the if output limits as a tanh, whose third-order term sets the intercept
    if_p = IF_LIMIT_VOLT / 2 * $tanh(vif / IF_LIMIT_VOLT);
    if_n = -if_p;
  end

endmodule
