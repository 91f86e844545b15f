// QFG buffer behavioural model
`include "disciplines.vams"

module qfg_buffer(vdd, vss, vin, vout, ib_amp, ib_vb, hold);
    inout vdd, vss, vin, vout, ib_amp, ib_vb, hold;
    electrical vdd, vss, vin, vout, ib_amp, ib_vb, hold;
    electrical x, comp;

    // input stage
    parameter real offset = 0 from [-0.1:0.1];                  // V, referred to vin
    parameter real gm = 100e-6 from (0:inf);                    // S
    parameter real rise_current = 10e-6 from (0:inf);           // A, pulled from x while vout rises
    parameter real fall_current = 10e-6 from (0:inf);           // A, pushed into x while vout falls
    parameter real first_capacitance = 0.5e-12 from [0:inf);    // F, x to vss

    // dominant pole
    parameter real miller_capacitance = 2e-12 from (0:inf);     // F, x to vout
    parameter real zero_resistance = 10e3 from (0:inf);         // Ohm, in series with it

    // output stage, whose gm sets the second pole with the load
    parameter real quiescent_current = 64e-6 from (0:inf);      // A, in each device at rest
    parameter real source_gm = 0.5e-3 from (0:inf);             // S, square-law source
    parameter real sink_gm = 1e-3 from (0:inf);                 // S, exponential sink

    // bias and hold inputs
    parameter real bias_resistance = 100e3 from (0:inf);        // Ohm, ib_amp and ib_vb to vss
    parameter real hold_resistance = 1e9 from (0:inf);          // Ohm, hold to vss

    real error, first, drive, source, sink;

    analog begin
        // limit the first stage
        // Each side is a tanh of slope gm at zero, so the two halves join
        // smoothly and the small-signal gain is gm either way.
        error = V(vin, vss) + offset - V(vout, vss);
        if (error > 0)
            first = rise_current * tanh(gm * error / rise_current);
        else
            first = fall_current * tanh(gm * error / fall_current);

        // integrate on x
        I(x, vss) <+ first + first_capacitance * ddt(V(x, vss));
        I(x, comp) <+ V(x, comp) / zero_resistance;
        I(comp, vout) <+ miller_capacitance * ddt(V(comp, vout));

        // drive the pin
        // x rests at vss, where both devices carry the quiescent current, so
        // the loop has no finite DC gain and the pin rests at vin + offset.
        // Either device can give up no more than its quiescent current, which
        // slows the recovery from a kick, while the other grows without limit
        // on a large step.
        drive = -V(x, vss);
        source = 1 + source_gm * drive / (2 * quiescent_current);
        if (source > 0)
            source = quiescent_current * source * source;
        else
            source = 0;
        sink = quiescent_current * limexp(-sink_gm * drive / quiescent_current);
        I(vout, vss) <+ sink - source;

        // load the bias and hold inputs
        I(ib_amp, vss) <+ V(ib_amp, vss) / bias_resistance;
        I(ib_vb, vss) <+ V(ib_vb, vss) / bias_resistance;
        I(hold, vss) <+ V(hold, vss) / hold_resistance;
    end
endmodule
