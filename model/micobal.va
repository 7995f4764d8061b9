// Micobal front-end, behavioural model for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module micobal(RFIN, LOP, LON, IFP, IFN, T3, T2, T1, T0, HG, EN, VDD, VSS);
  inout RFIN, LOP, LON, IFP, IFN, T3, T2, T1, T0, HG, EN, VDD, VSS;
  electrical RFIN, LOP, LON, IFP, IFN, T3, T2, T1, T0, HG, EN, VDD, VSS;

  // LNA tank, its inductor, the all-pass of the transconductor and VDDA
  electrical x, ap, vdda;
  branch (x, VSS) coil;

  // LNA, from its AC run from 2.2 to 2.6 GHz
  parameter real r_in = 50 from (0:inf);              // ohm, Re(Zin) at 2.4 GHz
  parameter real gm_lna = 20m from [0:inf);           // S, peak of V(RFOUT) over V(RFIN), over r_tank
  parameter real r_tank = 250 from (0:inf);           // ohm, Re(Z) at RFOUT at 2.4 GHz, current injected there
  parameter real f_tank = 2.4G from (0:inf);          // Hz, centre of the RLC fit to V(RFOUT)
  parameter real q_tank = 2 from (0:inf);             // loaded Q of that fit

  // the same in low gain, HG low, with the shunt across the tank
  parameter real gm_lna_low = 20m from [0:inf);       // S
  parameter real r_tank_low = 40 from (0:inf);        // ohm
  parameter real f_tank_low = 2.4G from (0:inf);      // Hz
  parameter real q_tank_low = 0.5 from (0:inf);

  // transconductor, from the AC run with the quad steered all one way
  parameter real g_rf = 10m from [0:inf);             // S, |I(TA) - I(TB)| over V(RFOUT) at 2.4 GHz
  parameter real phase_rf = 0 from (-360:360);        // degree, phase of that ratio
  parameter real a3 = 0;                              // 1/V^2, third-order term, from the gain at -40 and -30 dBm

  // tails, from the operating point and the trim search
  parameter real i_tail = 600u from [0:inf);          // A, mean of I(TA) and I(TB) at code 1000
  parameter real di_trimmed = 0;                      // A, I(TA) - I(TB) at code_trimmed
  parameter real code_trimmed = 8 from [0:15];        // code that the search chose
  parameter real i_lsb = 8u from [0:inf);             // A, fall of I(TA) - I(TB) a code, line fit to the search

  // supply coupling, from the AC run from VDD with the quad steered
  parameter real k_s = 0;                             // S, I(TB) over the VDDA ripple at 2.4 GHz
  parameter real r_f = 20 from (0:inf);               // ohm, the drawn Rf at the corner's sheet resistance
  parameter real c_f = 18p from (0:inf);              // F, gives |VDDA/VDD| at 2.4 GHz with r_f
  parameter real vdd_op = 1.2 from (0:inf);           // V, supply of the corner

  // quad, loads and pins
  parameter real k_lo = 0.65 from [0:inf);            // gate over pin LO voltage, AC run of the LO pins at 2.1 GHz
  parameter real v_sw = 0.1 from (0:inf);             // V, tanh width that gives the switching gain of the LO-driven quad run
  parameter real r_load = 500 from (0:inf);           // ohm, IF pin admittance of the steering sweep, LO-cycle mean
  parameter real c_if = 0.1p from [0:inf);            // F, the same, less the 0.5 pF load
  parameter real r_lo = 1k from (0:inf);              // ohm, LO pin input resistance, AC run at 2.1 GHz
  parameter real c_lo = 0.3p from [0:inf);            // F, LO pin input capacitance, the same run
  parameter real i_supply = 4.9m from [0:inf);        // A, VDD current at the operating point

  // CMOS inputs
  parameter real v_logic = 20m from (0:inf);          // V, width of the smooth logic threshold

  real hg, gm, r_x, f_x, q_x, omega_tank, c_tank, l_tank, lag, sign_rf, tau_rf;
  real en, code, di, v_x, v_c, v_s, i_rf, i_a, i_b, s;

  analog function real level;
    input v, vdd, width;
    real v, vdd, width;
    level = 0.5 * (1 + tanh((v - 0.5 * vdd) / width));
  endfunction

  analog begin
    // LNA and tank of the mode that HG selects
    hg = level(V(HG, VSS), V(VDD, VSS), v_logic);
    gm = gm_lna_low + hg * (gm_lna - gm_lna_low);
    r_x = r_tank_low + hg * (r_tank - r_tank_low);
    f_x = f_tank_low + hg * (f_tank - f_tank_low);
    q_x = q_tank_low + hg * (q_tank - q_tank_low);

    // tank elements from its centre, Q and resistance
    omega_tank = 2 * `M_PI * f_x;
    c_tank = q_x / (omega_tank * r_x);
    l_tank = r_x / (omega_tank * q_x);

    // phase of g_rf as a sign and a first-order all-pass lag
    lag = phase_rf > 0 ? 360 - phase_rf : -phase_rf;
    sign_rf = 1;
    if (lag >= 180) begin
      sign_rf = -1;
      lag = lag - 180;
    end
    tau_rf = tan(0.5 * lag * `M_PI / 180) / omega_tank;

    // enable and trim code
    en = level(V(EN, VSS), V(VDD, VSS), v_logic);
    code = 8 * level(V(T3, VSS), V(VDD, VSS), v_logic) + 4 * level(V(T2, VSS), V(VDD, VSS), v_logic)
         + 2 * level(V(T1, VSS), V(VDD, VSS), v_logic) + level(V(T0, VSS), V(VDD, VSS), v_logic);
    di = di_trimmed - i_lsb * (code - code_trimmed);

    // input match
    I(RFIN, VSS) <+ V(RFIN, VSS) / r_in;

    // LNA into its tank
    I(x, VSS) <+ -en * gm * V(RFIN, VSS);
    I(x, VSS) <+ V(x, VSS) / r_x + c_tank * ddt(V(x, VSS));
    V(coil) <+ l_tank * ddt(I(coil));

    // transconductor, third-order term, then its phase
    // A compressive a3 is taken as the tanh with that third-order term, so that
    // the gain saturates beyond the intercept instead of folding over.
    v_x = V(x, VSS);
    if (a3 > 0)
      v_c = tanh(v_x * sqrt(3 * a3)) / sqrt(3 * a3);
    else
      v_c = v_x - a3 * v_x * v_x * v_x;
    I(ap, VSS) <+ V(ap, VSS) - v_c;
    I(ap, VSS) <+ tau_rf * ddt(V(ap, VSS));
    i_rf = en * g_rf * sign_rf * (2 * V(ap, VSS) - v_c);

    // VDDA through the Rf Cf low-pass, felt by the PMOS branch only
    I(VDD, vdda) <+ V(VDD, vdda) / r_f;
    I(vdda, VSS) <+ c_f * ddt(V(vdda, VSS));
    v_s = V(vdda, VSS) - vdd_op;

    // tails
    i_a = en * (i_tail + 0.5 * di) + 0.5 * i_rf;
    i_b = en * (i_tail - 0.5 * di + k_s * v_s) - 0.5 * i_rf;

    // quad steering
    s = tanh(k_lo * V(LOP, LON) / v_sw);
    I(IFP, VSS) <+ 0.5 * i_a * (1 + s) + 0.5 * i_b * (1 - s);
    I(IFN, VSS) <+ 0.5 * i_a * (1 - s) + 0.5 * i_b * (1 + s);

    // loads and IF node capacitance
    I(VDD, IFP) <+ V(VDD, IFP) / r_load;
    I(VDD, IFN) <+ V(VDD, IFN) / r_load;
    I(IFP, VSS) <+ c_if * ddt(V(IFP, VSS));
    I(IFN, VSS) <+ c_if * ddt(V(IFN, VSS));

    // LO pins
    I(LOP, VSS) <+ V(LOP, VSS) / r_lo + c_lo * ddt(V(LOP, VSS));
    I(LON, VSS) <+ V(LON, VSS) / r_lo + c_lo * ddt(V(LON, VSS));

    // supply current not already drawn by the loads
    I(VDD, VSS) <+ en * (i_supply - 2 * i_tail);
  end
endmodule
