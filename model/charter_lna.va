`include "disciplines.vams"
`include "constants.vams"

module charter_lna_model(VDD, VSS, RFIN, OUT, EN, MODE);
    inout VDD, VSS, RFIN, OUT, EN, MODE;
    electrical VDD, VSS, RFIN, OUT, EN, MODE;
    electrical state1, state2;

    // HIGH MODE
    parameter real gain_hi = 10.0;                  // V/V below the pole pair, sign included
    parameter real f0_hi = 1.5e9 from (0:inf);      // Hz
    parameter real q_hi = 0.6 from (0:inf);
    parameter real c3_hi = 0.0;                     // 1/V^2, cubic term of the input voltage
    parameter real rin_hi = 50.0 from (0:inf);      // Ohm
    parameter real cin_hi = 0.0 from [0:inf);       // F
    parameter real idd_hi = 0.0;                    // A

    // LOW MODE
    parameter real gain_lo = 7.0;
    parameter real f0_lo = 1.5e9 from (0:inf);
    parameter real q_lo = 0.6 from (0:inf);
    parameter real c3_lo = 0.0;
    parameter real rin_lo = 50.0 from (0:inf);
    parameter real cin_lo = 0.0 from [0:inf);
    parameter real idd_lo = 0.0;

    // POWER-DOWN
    parameter real idd_off = 0.55e-6;               // A, supply current with EN low, mostly the keeper

    parameter real vout_dc = 0.9;                   // V, OUT's bias level
    parameter real vin_dc = 0.8;                    // V, RFIN's bias level
    parameter real mode_width = 0.02 from (0:inf);  // V, spread of MODE's and EN's thresholds

    real on, high, gain, f0, q, c3, rin, cin, vin, vpeak, shaped, w0;

    analog begin
        // MODE
        // A smooth step at half the supply keeps the Jacobian continuous while MODE moves
        high = 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * V(VDD, VSS)) / mode_width));
        on = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / mode_width));
        gain = on * (high * gain_hi + (1 - high) * gain_lo);
        f0 = high * f0_hi + (1 - high) * f0_lo;
        q = high * q_hi + (1 - high) * q_lo;
        c3 = high * c3_hi + (1 - high) * c3_lo;
        rin = high * rin_hi + (1 - high) * rin_lo;
        cin = high * cin_hi + (1 - high) * cin_lo;
        w0 = `M_TWO_PI * f0;

        // INPUT
        // RFIN sits at its bias level, as the pin does with the pad's ESD diodes on it
        I(RFIN, VSS) <+ (V(RFIN, VSS) - vin_dc) / rin + cin * ddt(V(RFIN, VSS));

        // CUBIC TERM
        // A compressive cubic turns over at vpeak, so the output holds its peak
        // beyond it instead of folding back
        vin = V(RFIN, VSS) - vin_dc;
        shaped = vin + c3 * vin * vin * vin;
        if (c3 < 0) begin
            vpeak = sqrt(-1 / (3 * c3));
            if (vin > vpeak)
                shaped = 2 * vpeak / 3;
            else if (vin < -vpeak)
                shaped = -2 * vpeak / 3;
        end

        // POLE PAIR
        // y'' / w0^2 + y' / (q w0) + y = gain * shaped, with state1 = y and state2 = y' / w0
        I(state1) <+ ddt(V(state1)) / w0 - V(state2);
        I(state2) <+ ddt(V(state2)) / w0 + V(state2) / q + V(state1) - gain * shaped;

        // OUTPUT AND SUPPLY
        V(OUT, VSS) <+ vout_dc + V(state1);
        I(VDD, VSS) <+ on * (high * idd_hi + (1 - high) * idd_lo) + (1 - on) * idd_off;
    end
endmodule
