// vioshift real-number model

`timescale 1ns / 1ps

// Logic level of a node against half its supply
`define ABOVE_HALF(v, high, low) ((v) - (low) > ((high) - (low)) / 2)

// Input selection and interlock, mux2i_1 then nor2_2
module select_model #(
    parameter real rise_ns = 0.108,
    parameter real fall_ns = 0.149
) (
    input  real a0,
    input  real a1,
    input  real s,
    input  real other,
    output real y,
    input  real vdd,
    input  real vss
);
    wire test_mode = `ABOVE_HALF(s, vdd, vss);
    wire selected = test_mode ? `ABOVE_HALF(a1, vdd, vss) : `ABOVE_HALF(a0, vdd, vss);
    wire locked = !test_mode && `ABOVE_HALF(other, vdd, vss);
    wire high = selected && !locked;
    wire level;

    assign #(rise_ns, fall_ns) level = high;
    assign y = (level === 1'b1) ? vdd : vss;
endmodule

// Delay line, delay = base + code * step
module dline_model #(
    parameter real base_rise_ns = 0.275,
    parameter real base_fall_ns = 0.302,
    parameter real step_rise_ns = 0.079,
    parameter real step_fall_ns = 0.073
) (
    input  real in,
    output real out,
    input  real d0,
    input  real d1,
    input  real d2,
    input  real d3,
    input  real vdd,
    input  real vss
);
    wire high = `ABOVE_HALF(in, vdd, vss);
    wire level;
    wire [3:0] code = {`ABOVE_HALF(d3, vdd, vss), `ABOVE_HALF(d2, vdd, vss),
                       `ABOVE_HALF(d1, vdd, vss), `ABOVE_HALF(d0, vdd, vss)};

    assign #(base_rise_ns + code * step_rise_ns, base_fall_ns + code * step_fall_ns) level = high;
    assign out = (level === 1'b1) ? vdd : vss;
endmodule

// Minimum width, maj3_2 with its output fed back through two dlygate4sd3_1
// The gate's own delay is part of the line's figures, so the stage adds none.
module min_width_model #(
    parameter real width_ns = 1.067
) (
    input  real in,
    output real out,
    input  real vdd,
    input  real vss
);
    wire high = `ABOVE_HALF(in, vdd, vss);
    logic level = 1'b0;
    logic delayed = 1'b0;

    // Delay the output through the chain
    always @(level) delayed <= #(width_ns) level;

    // Take the majority of the input, the inverted delayed output and the output
    always @(high, delayed) level = (high && !delayed) || (high && level) || (!delayed && level);

    assign out = level ? vdd : vss;
endmodule

// Level-shifter core, edges set and reset a latch on the floating supply
module ls_core_model #(
    parameter real rise_ns = 0.705,
    parameter real fall_ns = 0.642,
    parameter real por_v = 2.605,
    parameter real uvlo_fall_v = 2.426,
    parameter real por_filter_ns = 1.0
) (
    input  real in,
    output real out,
    input  real vdd,
    input  real vss,
    input  real fvdd,
    input  real fvss
);
    wire high = `ABOVE_HALF(in, vdd, vss);
    wire above_rise = fvdd - fvss > por_v;
    wire below_fall = fvdd - fvss < uvlo_fall_v;
    wire edge_in;
    wire powered;
    logic released;
    logic state = 1'b0;

    initial if (uvlo_fall_v > por_v)
        $fatal(1, "ls_core_model: uvlo_fall_v %0.3f V is above por_v %0.3f V", uvlo_fall_v, por_v);

    assign #(rise_ns, fall_ns) edge_in = high;

    // Release above the rising threshold, lock out again below the falling one
    always_latch
        if (above_rise) released = 1'b1;
        else if (below_fall) released = 1'b0;

    // Filter the lockout
    // VB and VS driven from separate processes step apart for an instant,
    // which must not reset the latch.
    assign #(0, por_filter_ns) powered = released;

    // Hold the latch reset through power-up
    always @(powered) state <= 1'b0;

    // Set and reset on the delayed edges
    always @(posedge edge_in) if (powered === 1'b1) state <= 1'b1;
    always @(negedge edge_in) state <= 1'b0;

    assign out = (powered === 1'b1 && state) ? fvdd : fvss;
endmodule

// Tapered output buffer
module tbuf_model #(
    parameter real rise_ns = 0.716,
    parameter real fall_ns = 0.749
) (
    input  real in,
    output real out,
    input  real vpwr,
    input  real vgnd
);
    wire high = `ABOVE_HALF(in, vpwr, vgnd);
    wire level;

    assign #(rise_ns, fall_ns) level = high;
    assign out = (level === 1'b1) ? vpwr : vgnd;
endmodule

// Phase detector, ideal arbiter
// The first output to rise holds the grant until it falls, and SIGN is high
// while HO holds it. A tie goes to HO.
module phdet_model (
    input  real ho,
    input  real lo,
    input  real en,
    output real sign,
    input  real vcc,
    input  real vdd,
    input  real vss
);
    wire ho_high = `ABOVE_HALF(ho, vcc, vss);
    wire lo_high = `ABOVE_HALF(lo, vcc, vss);
    wire enabled = `ABOVE_HALF(en, vdd, vss);
    logic ho_won = 1'b0;
    logic lo_won = 1'b0;

    always @(ho_high, lo_high, enabled) begin
        if (!enabled || !ho_high) ho_won = 1'b0;
        if (!enabled || !lo_high) lo_won = 1'b0;
        if (enabled && ho_high && !lo_won) ho_won = 1'b1;
        if (enabled && lo_high && !ho_won) lo_won = 1'b1;
    end

    assign sign = ho_won ? vdd : vss;
endmodule

// Gate path, high and low side
module vioshift_model #(
    parameter real select_rise_ns = 0.108,
    parameter real select_fall_ns = 0.149,
    parameter real dline_base_rise_ns = 0.275,
    parameter real dline_base_fall_ns = 0.302,
    parameter real dline_step_rise_ns = 0.079,
    parameter real dline_step_fall_ns = 0.073,
    parameter real ls_core_rise_ns = 0.705,
    parameter real ls_core_fall_ns = 0.642,
    parameter real tbuf_rise_ns = 0.716,
    parameter real tbuf_fall_ns = 0.749,
    parameter real min_width_ns = 1.067,
    parameter real por_v = 2.605,
    parameter real uvlo_fall_v = 2.426
) (
    input  real hin,
    input  real lin,
    output real ho,
    output real lo,
    input  real vb,
    input  real vs,
    input  real vcc,
    input  real vdd,
    input  real vss,
    input  real test,
    input  real tpulse,
    input  real tcode3,
    input  real tcode2,
    input  real tcode1,
    input  real tcode0,
    input  real trim3,
    input  real trim2,
    input  real trim1,
    input  real trim0,
    output real sign
);
    real hsel, hdl, hmw, hls;
    real lsel, ldl, lmw, lls;
    real code3, code2, code1, code0;
    wire test_mode = `ABOVE_HALF(test, vdd, vss);

    // Take TCODE in test mode, else TRIM
    assign code3 = test_mode ? tcode3 : trim3;
    assign code2 = test_mode ? tcode2 : trim2;
    assign code1 = test_mode ? tcode1 : trim1;
    assign code0 = test_mode ? tcode0 : trim0;

    // High side, line fixed at code 1000
    select_model #(select_rise_ns, select_fall_ns) hselect (
        .a0(hin), .a1(tpulse), .s(test), .other(lin), .y(hsel), .vdd(vdd), .vss(vss));
    dline_model #(dline_base_rise_ns, dline_base_fall_ns, dline_step_rise_ns, dline_step_fall_ns) hline (
        .in(hsel), .out(hdl), .d0(vss), .d1(vss), .d2(vss), .d3(vdd), .vdd(vdd), .vss(vss));
    min_width_model #(min_width_ns) hwidth (
        .in(hdl), .out(hmw), .vdd(vdd), .vss(vss));
    ls_core_model #(.rise_ns(ls_core_rise_ns), .fall_ns(ls_core_fall_ns), .por_v(por_v), .uvlo_fall_v(uvlo_fall_v)) hcore (
        .in(hmw), .out(hls), .vdd(vdd), .vss(vss), .fvdd(vb), .fvss(vs));
    tbuf_model #(tbuf_rise_ns, tbuf_fall_ns) hbuffer (
        .in(hls), .out(ho), .vpwr(vb), .vgnd(vs));

    // Low side, line at the selected code
    select_model #(select_rise_ns, select_fall_ns) lselect (
        .a0(lin), .a1(tpulse), .s(test), .other(hin), .y(lsel), .vdd(vdd), .vss(vss));
    dline_model #(dline_base_rise_ns, dline_base_fall_ns, dline_step_rise_ns, dline_step_fall_ns) lline (
        .in(lsel), .out(ldl), .d0(code0), .d1(code1), .d2(code2), .d3(code3), .vdd(vdd), .vss(vss));
    min_width_model #(min_width_ns) lwidth (
        .in(ldl), .out(lmw), .vdd(vdd), .vss(vss));
    ls_core_model #(.rise_ns(ls_core_rise_ns), .fall_ns(ls_core_fall_ns), .por_v(por_v), .uvlo_fall_v(uvlo_fall_v)) lcore (
        .in(lmw), .out(lls), .vdd(vdd), .vss(vss), .fvdd(vcc), .fvss(vss));
    tbuf_model #(tbuf_rise_ns, tbuf_fall_ns) lbuffer (
        .in(lls), .out(lo), .vpwr(vcc), .vgnd(vss));

    phdet_model detector (
        .ho(ho), .lo(lo), .en(test), .sign(sign), .vcc(vcc), .vdd(vdd), .vss(vss));
endmodule
