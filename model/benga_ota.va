// Behavioural model of the benga_ota transconductor for the Benga filter.
`include "constants.vams"
`include "disciplines.vams"

module benga_ota_va(inp, inn, outp, outn, senp, senn, vcm);
  inout inp, inn, outp, outn, senp, senn, vcm;
  electrical inp, inn, outp, outn, senp, senn, vcm;
  electrical lag;                                    // id / gm through a first-order lag (V)

  parameter real gm = 7e-6 from (0:inf);             // small-signal Gm (S)
  parameter real cubic = 0;                          // flat-region shape (1/V^2)
  parameter real quintic = 0;                        // flat-region shape (1/V^4)
  parameter real knee = 0.39 from (0:inf);           // input at which the tail current runs out (V)
  parameter real sharpness = 20 from [1:inf);        // how abruptly it runs out
  parameter real beyond = 0 from [0:1];              // Gm left beyond the knee, share of gm
  parameter real tau = 0 from [0:inf);               // excess delay of the output current (s)
  parameter real gout = 1e-9 from [0:inf);           // differential output conductance (S)
  parameter real gcm = 1e-5 from [0:inf);            // common-mode loop transconductance (S)
  parameter real icm = 0;                            // common-mode output current with the sense at vcm (A)
  parameter real cin = 0 from [0:inf);               // input capacitance, each side (F)
  parameter real cout = 0 from [0:inf);              // output capacitance, each side (F)

  real vd, vl, id, vsense, ic;

  analog begin
    // DIFFERENTIAL CURRENT
    // The input is limited at +-knee and shaped by an odd polynomial. What
    // the limit takes off still adds current at the slope that the adaptive
    // bias keeps beyond the knee.
    vd = V(inp, inn);
    vl = vd / pow(1 + pow(abs(vd / knee), sharpness), 1 / sharpness);
    id = gm * (vl + cubic * vl * vl * vl + quintic * vl * vl * vl * vl * vl + beyond * (vd - vl));

    // EXCESS PHASE
    // The folded-cascode nodes delay the current, which raises the filter's Q.
    I(lag) <+ V(lag) + tau * ddt(V(lag)) - id / gm;

    // COMMON-MODE LOOP
    vsense = (V(senp) + V(senn)) / 2 - V(vcm);
    ic = icm - gcm * vsense;

    // OUTPUTS
    // Current leaves the model into outp and returns from outn.
    I(outp) <+ -(gm * V(lag) + ic);
    I(outn) <+ gm * V(lag) - ic;
    I(outp, outn) <+ gout * V(outp, outn);
    I(outp) <+ cout * ddt(V(outp));
    I(outn) <+ cout * ddt(V(outn));

    // INPUTS
    I(inp) <+ cin * ddt(V(inp));
    I(inn) <+ cin * ddt(V(inn));
  end
endmodule
