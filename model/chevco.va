// Behavioural model of the chevco current-starved ring VCO.

`include "constants.vams"
`include "disciplines.vams"

module chevco(VCTL, VREF, IBIAS, PD, TEST, OUT, LCLK, VDD, VDDL, VSS);
  inout VCTL, VREF, IBIAS, PD, TEST, OUT, LCLK, VDD, VDDL, VSS;
  electrical VCTL, VREF, IBIAS, PD, TEST, OUT, LCLK, VDD, VDDL, VSS;
  electrical phase;  // half periods, folded at 0 and 1, so Ct's ramp in hysteresis units
  electrical turn;   // +1 while Ct charges, -1 while it discharges
  electrical level;  // OUT before the drivers, 0 to 1

  // FITTED, defaults from the typical corner
  // Each of gain, offset, floor_share, ct_dv and td is its value at VDD = 3.3 V, and the
  // matching _vdd parameter is its change per volt of VDD as a share of that value.
  (*type="instance"*) parameter real gain = 28.33e-6 from (0:inf);   // A/V, Ic per volt of Vctl - Vref
  (*type="instance"*) parameter real gain_vdd = 0.0065;              // 1/V
  (*type="instance"*) parameter real offset = 0.654e-6 from (0:inf); // A, Ic at Vctl = Vref
  (*type="instance"*) parameter real offset_vdd = 0.0228;            // 1/V
  (*type="instance"*) parameter real floor_share = 0.664 from (0:1); // Ic with the pass device off, share of offset
  (*type="instance"*) parameter real floor_share_vdd = 0.0013;       // 1/V
  (*type="instance"*) parameter real ct_dv = 0.862e-12 from (0:inf); // C, Ct times the Schmitt hysteresis
  (*type="instance"*) parameter real ct_dv_vdd = 0.321;               // 1/V
  (*type="instance"*) parameter real td = 3.99e-9 from [0:inf);      // s, loop delay of each half period
  (*type="instance"*) parameter real td_vdd = -0.228;                // 1/V
  (*type="instance"*) parameter real first_ramp = 2.47 from (0:inf); // first ramp after PD release, in ramps
  (*type="instance"*) parameter real rvtoi = 35.8e3 from (0:inf);    // Ohm, V-to-I resistor to VREF

  // PINS
  (*type="instance"*) parameter real rout = 1e3 from (0:inf);        // Ohm, OUT and LCLK drivers
  (*type="instance"*) parameter real gbias = 12.5e-6 from [0:inf);   // S, IBIAS load, 0.8 V at 10 uA
  (*type="instance"*) parameter real tedge = 2e-9 from (0:inf);      // s, 10 to 90 % edge of OUT and LCLK
  (*type="instance"*) parameter real vlogic = 0.05 from (0:inf);     // V, width of the PD and TEST thresholds

  // NUMERICS
  (*type="instance"*) parameter real tturn = 1e-12 from (0:inf);     // s, time constant of a turn
  (*type="instance"*) parameter real thold = 1e-10 from (0:inf);     // s, time constant of the power-down hold

  localparam real G = 1e-3;      // S, scale of the internal equations
  localparam real TAU = 1e-9;    // s
  localparam real SHARP = 50;    // direction against the turn node
  localparam real TRIP = 1e4;    // turn against the phase
  localparam real VSOFT = 2e-4;  // V, rounding of the pass device's turn-off
  localparam real VNOM = 3.3;    // V, reference of the supply lines
  localparam real VLOW = 3.0;    // V, the supply lines are fitted from VLOW to VHIGH
  localparam real VHIGH = 3.6;

  real vdd, vddl, supply, transconductance, standing, least, charge, delay;
  real pass, soft, ic, period, frequency, start, asleep, held, enabled;
  real direction, target, remaining;

  analog begin
    vdd = V(VDD, VSS);
    vddl = V(VDDL, VSS);

    // LOGIC INPUTS
    asleep = 0.5 * (1 + tanh((V(PD, VSS) - 0.5 * vdd) / vlogic));
    enabled = 0.5 * (1 + tanh((V(TEST, VSS) - 0.5 * vddl) / vlogic));

    // The operating point is taken as a power-down release, so that a deck that starts with
    // PD low begins with the first ramp and does not rest on the unstable middle of the
    // triangle. ngspice does not flag the operating point of a transient as static, so the
    // time is tested as well.
    if (analysis("static") || $abstime <= 0)
      held = 1;
    else
      held = asleep;

    // SUPPLY LINES
    // The lines are held at their ends outside the fitted range, because below it ct_dv would
    // fall towards zero and a supply ramp from 0 V would start a runaway oscillation.
    supply = min(max(vdd, VLOW), VHIGH) - VNOM;
    transconductance = gain * (1 + gain_vdd * supply);
    standing = offset * (1 + offset_vdd * supply);
    least = standing * floor_share * (1 + floor_share_vdd * supply);
    charge = ct_dv * (1 + ct_dv_vdd * supply);
    delay = td * (1 + td_vdd * supply);

    // V-TO-I STAGE
    // The pass device carries Iv + I0 and turns off below Vctl = Vref - I0 R, where Ic keeps
    // the two I0 that bypass it. pass is its share of Ic, rounded at zero over VSOFT.
    pass = standing - least + transconductance * V(VCTL, VREF);
    soft = transconductance * VSOFT;
    pass = 0.5 * (pass + sqrt(pass * pass + soft * soft));
    ic = least + pass;

    // FREQUENCY
    period = 2 * charge / ic + 2 * delay;
    frequency = 1 / period;

    // The first ramp starts from tc = 0, so power-down holds the phase below 0 by the part of
    // a half period that the longer first ramp adds.
    start = 1 - 2 * frequency * (first_ramp * charge / ic + delay);

    // PHASE
    direction = tanh(SHARP * V(turn));
    I(phase) <+ G * TAU * ddt(V(phase));
    I(phase) <+ -G * TAU * (1 - held) * 2 * frequency * direction;
    I(phase) <+ G * TAU * held * (V(phase) - start) / thold;

    // TURN at each end of the phase
    target = tanh(TRIP * (0.5 * direction - V(phase) + 0.5));
    I(turn) <+ G * tturn * ddt(V(turn));
    I(turn) <+ G * (V(turn) - held - (1 - held) * target);

    // An implicit step can land on the turned branch before the phase reaches its end, so
    // the step shrinks as the phase nears the end it is heading for.
    remaining = 0.5 * (1 + direction) * (1 - V(phase)) + 0.5 * (1 - direction) * V(phase);
    $bound_step(0.5 * period * (0.25 * abs(remaining) + 1e-5));

    // OUTPUTS
    // OUT is high while Ct discharges. TEST low holds LCLK high, as the level shifter's NAND does.
    I(level) <+ G * tedge / ln(9) * ddt(V(level));
    I(level) <+ G * (V(level) - 0.5 * (1 - direction));
    I(OUT, VSS) <+ (V(OUT, VSS) - V(level) * vdd) / rout;
    I(LCLK, VSS) <+ (V(LCLK, VSS) - (1 - (1 - V(level)) * enabled) * vddl) / rout;

    // REFERENCE PINS
    // VREF takes the pass device's current through R and gives I0 to the sink on X, so it
    // sinks Iv above the kink and sources I0 below it.
    I(VDD, VREF) <+ (1 - asleep) * pass / (transconductance * rvtoi);
    I(VREF, VSS) <+ (1 - asleep) * (standing - least) / (transconductance * rvtoi);
    I(IBIAS, VSS) <+ gbias * V(IBIAS, VSS);
  end
endmodule
