`include "disciplines.vams"
`include "constants.vams"

module maycurv(VDD, VSS, VREF, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
inout VDD, VSS, VREF, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
electrical VDD, VSS, VREF, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;

// Defaults are written by tools/model_defaults.py (make model-defaults): the model bench's fit
// at tt, 1.8 V, with the ladder as tools/gen_out.py draws it. Only the core's unit counts,
// c_stacks and vlogic are set here by hand.

// PNP UNIT, GUMMEL-POON (pnp_05v5_W3p40L3p40, base and collector at VSS)
parameter real is = 7.151976e-18 from (0:inf);     // saturation current at tnom
parameter real bf = 18.7405 from (0:inf);
parameter real ise = 7.68095e-16 from [0:inf);
parameter real ne = 1.64 from (0:inf);
parameter real nf = 1.0009 from (0:inf);
parameter real tnf1 = 5.972e-6;
parameter real tnf2 = -3e-8;
parameter real var = 4.3 from (0:inf);          // reverse Early voltage, the emitter junction
parameter real ikf = 0.00038589 from (0:inf);
parameter real tikf1 = -0.002456;
parameter real xti = 5;
parameter real xtb = 1.692;
parameter real eg = 1.125 from (0:inf);
parameter real tnom = 30;                       // C

// CORE UNIT COUNTS
parameter real q1_units = 12 from (0:inf);
parameter real q2_units = 288 from (0:inf);
parameter real q3_units = 12 from (0:inf);
parameter real r0_units = 18 from (0:inf);
parameter real r1_units = 134 from (0:inf);     // R1a and R1b, also R2
parameter real r1b_units = 120 from (0:inf);    // tap to VSS
parameter real r3_units = 28 from (0:inf);      // also R4

// RES_HIGH_PO, 2.85 UM UNIT AND 5.73 UM LADDER STEPS
// A strip is its heads, which have no TC, and a body that scales with its length and with
// 1 + tc1 dt + tc2 dt^2 about tref.
parameter real unit_l = 18.2 from (0:inf);      // um
parameter real unit_head = 115.0929 from [0:inf); // ohm, both heads
parameter real unit_body0 = 28.13341;              // ohm, body at zero drawn length
parameter real unit_body_um = 113.9005 from (0:inf);  // ohm/um
parameter real step_head = 58.76686 from [0:inf);
parameter real step_body0 = 13.99059;
parameter real step_body_um = 56.64207 from (0:inf);
parameter real tc1 = 0.0005074569;
parameter real tc2 = 1.221871e-6;
parameter real tref = 27;                       // C

// OUTPUT LADDER (design values at which the step lengths were drawn)
parameter real fixed_units = 102 from [0:inf);
parameter real tail_l = 24.56 from [0:inf);     // um, last strip of the fixed part
parameter real ladder_base = 229025.5 from (0:inf);   // ohm from VREF to VSS at code 0
parameter real ladder_ratio = 1.00298 from (1:inf);
parameter real ladder_head = 72.757 from [0:inf);
parameter real ladder_body_um = 56.642 from (0:inf);

// LEAF FIGURES, CUBIC IN T - tref
// Bank ratios are the current of one stack at the drain voltage of B, C or VREF against one at
// VA; the offset is V(TA) - V(TB) at balance; the start-up current flows into A.
parameter real c_stacks = 2 from (0:inf);      // bank stacks that feed Q3
parameter real bank_b0 = 1, bank_b1 = -2.875212e-13, bank_b2 = 6.940353e-15, bank_b3 = 4.252507e-17;
parameter real bank_c0 = 0.9999982, bank_c1 = 1.339494e-9, bank_c2 = -2.91009e-11, bank_c3 = 2.0038e-13;
parameter real bank_out0 = 0.9999823, bank_out1 = -1.326293e-7, bank_out2 = -4.511297e-10, bank_out3 = -1.450883e-13;
parameter real vos0 = -1.564397e-6, vos1 = 3.766057e-8, vos2 = 2.647066e-11, vos3 = -7.776206e-13;
parameter real istart0 = 1.216879e-12, istart1 = -2.901483e-15, istart2 = -1.593194e-16, istart3 = 6.820609e-18;
parameter real switch0 = 37.29346, switch1 = 0.09799925, switch2 = -9.243315e-5, switch3 = 5.842342e-8;

// SUPPLY SLOPES OF THE LEAF FIGURES, PER VOLT ABOUT vdd_fit, CUBIC IN T - tref
parameter real vdd_fit = 1.8 from (0:inf);
parameter real bank_b_vdd0 = -4.285601e-11, bank_b_vdd1 = 5.911193e-13, bank_b_vdd2 = 3.63291e-14, bank_b_vdd3 = -6.367392e-18;
parameter real bank_c_vdd0 = 1.560555e-6, bank_c_vdd1 = -6.641523e-9, bank_c_vdd2 = 2.440579e-11, bank_c_vdd3 = -1.672205e-13;
parameter real bank_out_vdd0 = 1.987821e-5, bank_out_vdd1 = 1.369881e-7, bank_out_vdd2 = 4.376753e-10, bank_out_vdd3 = 2.626699e-12;
parameter real vos_vdd0 = 2.908846e-5, vos_vdd1 = 2.820231e-8, vos_vdd2 = 2.724336e-10, vos_vdd3 = 1.496065e-11;

// PINS
parameter real vlogic = 0.02 from (0:inf);      // width of the smooth pin thresholds

`define KOVERQ 8.617333262e-5
`define LOGISTIC(x) (1.0/(1.0 + exp(-min(max((x), -40.0), 40.0))))

// a0 + a1 x + a2 x^2 + a3 x^3
analog function real cubic;
  input x, a0, a1, a2, a3;
  real x, a0, a1, a2, a3;
  begin
    cubic = a0 + x*(a1 + x*(a2 + x*a3));
  end
endfunction

// Emitter current of one pnp unit at an emitter-base voltage v.
analog function real unit_ie;
  input v, vtf, vte, ist, bft, iset, ikft, vr;
  real v, vtf, vte, ist, bft, iset, ikft, vr;
  real cbe, q1, q2, qb;
  begin
    cbe = ist*(exp(v/vtf) - 1.0);
    q1 = 1.0/(1.0 - v/vr);
    q2 = cbe/ikft;
    qb = 0.5*q1*(1.0 + sqrt(max(1.0 + 4.0*q2, 0.0)));
    unit_ie = cbe/qb + cbe/bft + iset*(exp(v/vte) - 1.0);
  end
endfunction

// Emitter-base voltage of one unit at an emitter current ie.
analog function real unit_vbe;
  input ie, vtf, vte, ist, bft, iset, ikft, vr;
  real ie, vtf, vte, ist, bft, iset, ikft, vr;
  real low, high, middle;
  integer k;
  begin
    low = 0.0;
    high = 1.3;
    for (k = 0; k < 48; k = k + 1) begin
      middle = 0.5*(low + high);
      if (unit_ie(middle, vtf, vte, ist, bft, iset, ikft, vr) > ie)
        high = middle;
      else
        low = middle;
    end
    unit_vbe = 0.5*(low + high);
  end
endfunction

// Q3's emitter voltage, where the bank's C stacks, R3 from A and R4 from B feed Q3.
analog function real emitter_c;
  input va, vb, ie1, r1, r3, r4, k_c, i_start, q3_units, vtf, vte, ist, bft, iset, ikft, vr;
  real va, vb, ie1, r1, r3, r4, k_c, i_start, q3_units, vtf, vte, ist, bft, iset, ikft, vr;
  real low, high, vc, i_a;
  integer k;
  begin
    low = 0.0;
    high = 1.3;
    for (k = 0; k < 48; k = k + 1) begin
      vc = 0.5*(low + high);
      i_a = ie1 + va/r1 + (va - vc)/r3 - i_start;
      if (k_c*i_a + (va - vc)/r3 + (vb - vc)/r4 > q3_units*unit_ie(vc, vtf, vte, ist, bft, iset, ikft, vr))
        low = vc;
      else
        high = vc;
    end
    emitter_c = 0.5*(low + high);
  end
endfunction

real t, dt, dtr, vt, vtf, vte, ist, bft, iset, ikft;
real body, r_unit, r0, r1, r2, r3, r4, r_fixed, r_switch, r_steps, r_load;
real dv, k_b, k_c, k_out, v_os, i_start, dv_ab;
real bit4, bit3, bit2, bit1, bit0, code, on;
real low, high;
integer k;

(*desc="branch A device current", units="A"*) real i_bank;
(*desc="Q1 emitter current", units="A"*) real ie1;
(*desc="Q2 emitter current, the PTAT term", units="A"*) real ie2;
(*desc="Q3 emitter current", units="A"*) real ie3;
(*desc="CTAT current VBE1/R1", units="A"*) real i_ctat;
(*desc="curvature current (VBE1 - VBE3)/R3", units="A"*) real i_nl;
(*desc="summing node A", units="V"*) real va;
(*desc="summing node B", units="V"*) real vb;
(*desc="Q3 emitter", units="V"*) real vc;
(*desc="Q2 emitter", units="V"*) real ve2;
(*desc="OTA input tap", units="V"*) real vtap;
(*desc="output branch current", units="A"*) real i_out;
(*desc="R_OUT at the selected code", units="Ohm"*) real r_out;
(*desc="trim code", units=""*) real trim_code;

analog begin
  // TEMPERATURE LAW
  t = $temperature;
  dt = t - (tnom + `P_CELSIUS0);
  dtr = t - (tref + `P_CELSIUS0);
  vt = `KOVERQ*t;
  vtf = nf*(1.0 + tnf1*dt + tnf2*dt*dt)*vt;
  vte = ne*vt;
  ist = is*exp((t/(tnom + `P_CELSIUS0) - 1.0)*eg/vt + xti*ln(t/(tnom + `P_CELSIUS0)));
  bft = bf*pow(t/(tnom + `P_CELSIUS0), xtb);
  iset = ise*exp(((t/(tnom + `P_CELSIUS0) - 1.0)*eg/vt + xti*ln(t/(tnom + `P_CELSIUS0)))/ne)
         /pow(t/(tnom + `P_CELSIUS0), xtb);
  ikft = ikf*(1.0 + tikf1*dt);

  // RESISTORS
  body = 1.0 + tc1*dtr + tc2*dtr*dtr;
  r_unit = unit_head + (unit_body0 + unit_body_um*unit_l)*body;
  r0 = r0_units*r_unit;
  r1 = r1_units*r_unit;
  r2 = r1;
  r3 = r3_units*r_unit;
  r4 = r3;

  // LEAF FIGURES
  dv = V(VDD, VSS) - vdd_fit;
  k_b = cubic(dtr, bank_b0, bank_b1, bank_b2, bank_b3)
        + dv*cubic(dtr, bank_b_vdd0, bank_b_vdd1, bank_b_vdd2, bank_b_vdd3);
  k_c = c_stacks*(cubic(dtr, bank_c0, bank_c1, bank_c2, bank_c3)
                  + dv*cubic(dtr, bank_c_vdd0, bank_c_vdd1, bank_c_vdd2, bank_c_vdd3));
  k_out = cubic(dtr, bank_out0, bank_out1, bank_out2, bank_out3)
          + dv*cubic(dtr, bank_out_vdd0, bank_out_vdd1, bank_out_vdd2, bank_out_vdd3);
  v_os = cubic(dtr, vos0, vos1, vos2, vos3) + dv*cubic(dtr, vos_vdd0, vos_vdd1, vos_vdd2, vos_vdd3);
  i_start = cubic(dtr, istart0, istart1, istart2, istart3);
  r_switch = cubic(dtr, switch0, switch1, switch2, switch3);

  // The OTA holds TA - TB at its offset, and the taps divide VA and VB by R1/R1b.
  dv_ab = v_os*r1_units/r1b_units;

  // CORE
  // With equal branches and balanced taps, Q1 and Q2 carry the same emitter current, so
  // i_bank = VT ln(8)/R0 + VBE1/R1 + I_NL. The loop below solves KCL at A, B, E2 and C exactly,
  // with the offset and the bank ratios, by bisection on the logarithm of Q1's emitter current.
  // The bracket lies above the low-current balance in which R1 and R2 carry every branch current.
  low = ln(1e-8);
  high = ln(1e-4);
  for (k = 0; k < 48; k = k + 1) begin
    ie1 = exp(0.5*(low + high));
    va = unit_vbe(ie1/q1_units, vtf, vte, ist, bft, iset, ikft, var);
    vb = va - dv_ab;
    vc = emitter_c(va, vb, ie1, r1, r3, r4, k_c, i_start, q3_units, vtf, vte, ist, bft, iset, ikft, var);
    i_bank = ie1 + va/r1 + (va - vc)/r3 - i_start;

    // branch B drives the PTAT current through R0 into Q2
    ie2 = k_b*i_bank - vb/r2 - (vb - vc)/r4;
    ve2 = vb - ie2*r0;
    if (ie2 > q2_units*unit_ie(ve2, vtf, vte, ist, bft, iset, ikft, var))
      high = 0.5*(low + high);
    else
      low = 0.5*(low + high);
  end

  ie1 = exp(0.5*(low + high));
  va = unit_vbe(ie1/q1_units, vtf, vte, ist, bft, iset, ikft, var);
  vb = va - dv_ab;
  vc = emitter_c(va, vb, ie1, r1, r3, r4, k_c, i_start, q3_units, vtf, vte, ist, bft, iset, ikft, var);
  i_ctat = va/r1;
  i_nl = (va - vc)/r3;
  i_bank = ie1 + i_ctat + i_nl - i_start;
  ie2 = k_b*i_bank - vb/r2 - (vb - vc)/r4;
  ve2 = vb - ie2*r0;
  ie3 = k_c*i_bank + i_nl + (vb - vc)/r4;
  vtap = va*r1b_units/r1_units;

  // TRIM CODE AND POWER-DOWN
  bit4 = `LOGISTIC((V(TRIM4, VSS) - 0.5*V(VDD, VSS))/vlogic);
  bit3 = `LOGISTIC((V(TRIM3, VSS) - 0.5*V(VDD, VSS))/vlogic);
  bit2 = `LOGISTIC((V(TRIM2, VSS) - 0.5*V(VDD, VSS))/vlogic);
  bit1 = `LOGISTIC((V(TRIM1, VSS) - 0.5*V(VDD, VSS))/vlogic);
  bit0 = `LOGISTIC((V(TRIM0, VSS) - 0.5*V(VDD, VSS))/vlogic);
  code = 16.0*bit4 + 8.0*bit3 + 4.0*bit2 + 2.0*bit1 + bit0;
  trim_code = code;
  on = 1.0 - `LOGISTIC((V(PD, VSS) - 0.5*V(VDD, VSS))/vlogic);

  // R_OUT
  // The steps were drawn so that R_OUT(c) = ladder_base x ladder_ratio^c at the design
  // corner; their summed drawn length follows from that.
  r_fixed = fixed_units*r_unit + unit_head + (unit_body0 + unit_body_um*tail_l)*body;
  r_steps = code*step_head + (code*step_body0
            + step_body_um*(ladder_base*(pow(ladder_ratio, code) - 1.0) - code*ladder_head)/ladder_body_um)*body;
  r_out = r_fixed + r_steps + r_switch;

  // OUTPUT
  // In power-down every tap switch is on, so VREF sees the fixed part and one switch to VSS.
  i_out = k_out*i_bank;
  r_load = on*r_out + (1.0 - on)*(r_fixed + r_switch);
  I(VDD, VREF) <+ on*i_out;
  I(VREF, VSS) <+ V(VREF, VSS)/r_load;

  // The supply draws the bank's A, B and C branches; the OTA, bias and start-up are left out.
  I(VDD, VSS) <+ on*i_bank*(1.0 + k_b + k_c);
end
endmodule
