// BLETA bit-line path

`include "constants.vams"
`include "disciplines.vams"

// force is a Verilog keyword, so the first terminal is the escaped name \force. A netlist connects
// terminals by position and is not affected.
module bleta_path(\force , sense, bl, sel1, sel2);
    inout \force , sense, bl;
    input sel1, sel2;
    electrical \force , sense, bl, sel1, sel2;
    electrical state1, state2;

    // select threshold and lags
    parameter real vdd = 1.8 from (0:inf);
    parameter real v_edge = 20e-3 from (0:inf);
    parameter real tau_on = 10e-9 from (0:inf);
    parameter real tau_off = 5e-9 from (0:inf);

    // force path resistance
    parameter real temp_fit = 27 from [-273.15:inf);
    parameter real r0 = 1.0e3 from (0:inf);
    parameter real r1 = 0;
    parameter real r2 = 0;
    parameter real r3 = 0;
    parameter real r4 = 0;
    parameter real tc_r = 0;
    parameter real g_off = 1e-15 from [0:inf);

    // sense path resistance
    parameter real r_sense = 10e3 from (0:inf);

    // leakage drawn from force by the selected path
    parameter real leak_zero = 0;
    parameter real leak_full = 0;
    parameter real v_leak = 0.1 from (0:inf);
    parameter real leak_floor = 0 from [0:1];
    parameter real t_floor = 1000 from (0:inf);
    parameter real t_leak = 10 from (0:inf);

    // bit-line load of the off switches
    parameter real c_off = 15e-15 from [0:inf);
    parameter real c_off_high = 15e-15 from [0:inf);
    parameter real v_cap = 0.5 from (0:inf);

    real target1, target2, blend1, blend2, on, line, celsius, resistance, leak, charge;

    analog begin
        // select levels
        target1 = 0.5 * (1 + tanh((V(sel1) - vdd / 2) / v_edge));
        target2 = 0.5 * (1 + tanh((V(sel2) - vdd / 2) / v_edge));

        // Pick tau_on while a state rises and tau_off while it falls. The blend keeps the
        // derivative continuous where the state meets its target.
        blend1 = 0.5 * (1 + tanh((target1 - V(state1)) / 1e-3));
        blend2 = 0.5 * (1 + tanh((target2 - V(state2)) / 1e-3));

        // select lags, state in volts from 0 to 1
        I(state1) <+ 1e-9 * (V(state1) - target1) / (tau_off + (tau_on - tau_off) * blend1);
        I(state1) <+ 1e-9 * ddt(V(state1));
        I(state2) <+ 1e-9 * (V(state2) - target2) / (tau_off + (tau_on - tau_off) * blend2);
        I(state2) <+ 1e-9 * ddt(V(state2));

        on = min(max(V(state1), 0), 1) * min(max(V(state2), 0), 1);

        // force path
        line = V(bl);
        celsius = $temperature - `P_CELSIUS0;
        resistance = r0 + line * (r1 + line * (r2 + line * (r3 + line * r4)));
        resistance = resistance * (1 + tc_r * (celsius - temp_fit));
        I(\force , bl) <+ (on / resistance + (1 - on) * g_off) * V(\force , bl);

        // sense path
        I(sense, bl) <+ (on / r_sense + (1 - on) * g_off) * V(sense, bl);

        // Hold the leakage below 0 V at its 0 V value. v_leak can be a few mV, and the exponential
        // would grow without bound on a bit-line that undershoots.
        leak = leak_full + (leak_zero - leak_full) * exp(-max(line, 0) / v_leak);
        leak = leak * (leak_floor * exp((celsius - temp_fit) / t_floor)
                       + (1 - leak_floor) * exp((celsius - temp_fit) / t_leak));
        I(\force ) <+ on * leak;

        // off-switch load
        charge = c_off_high * line + (c_off - c_off_high) * v_cap * (1 - exp(-line / v_cap));
        I(bl) <+ ddt(charge);
    end
endmodule
