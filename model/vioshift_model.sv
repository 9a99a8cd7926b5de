// vioshift real-number model

`timescale 1ns / 1ps

// Logic level of a node against half its supply
`define ABOVE_HALF(v, high, low) ((v) - (low) > ((high) - (low)) / 2)

// Input selection, mux2i_1 then inv_2
module select_model #(
    parameter real rise_ns = 0.108,
    parameter real fall_ns = 0.149
) (
    input  real a0,
    input  real a1,
    input  real s,
    output real y,
    input  real vdd,
    input  real vss
);
    wire high = `ABOVE_HALF(s, vdd, vss) ? `ABOVE_HALF(a1, vdd, vss)
                                         : `ABOVE_HALF(a0, vdd, vss);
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

// Level-shifter core, edges set and reset a latch on the floating supply
module ls_core_model #(
    parameter real rise_ns = 0.705,
    parameter real fall_ns = 0.642,
    parameter real por_v = 2.0,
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
    wire supply_up = fvdd - fvss > por_v;
    wire edge_in;
    wire powered;
    logic state = 1'b0;

    assign #(rise_ns, fall_ns) edge_in = high;

    // Filter the reset
    // VB and VS driven from separate processes step apart for an instant,
    // which must not reset the latch.
    assign #(0, por_filter_ns) powered = supply_up;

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
    parameter real por_v = 2.0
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
    real hsel, hdl, hls;
    real lsel, ldl, lls;
    real code3, code2, code1, code0;
    wire test_mode = `ABOVE_HALF(test, vdd, vss);

    // Take TCODE in test mode, else TRIM
    assign code3 = test_mode ? tcode3 : trim3;
    assign code2 = test_mode ? tcode2 : trim2;
    assign code1 = test_mode ? tcode1 : trim1;
    assign code0 = test_mode ? tcode0 : trim0;

    // High side, line fixed at code 1000
    select_model #(select_rise_ns, select_fall_ns) hselect (
        .a0(hin), .a1(tpulse), .s(test), .y(hsel), .vdd(vdd), .vss(vss));
    dline_model #(dline_base_rise_ns, dline_base_fall_ns, dline_step_rise_ns, dline_step_fall_ns) hline (
        .in(hsel), .out(hdl), .d0(vss), .d1(vss), .d2(vss), .d3(vdd), .vdd(vdd), .vss(vss));
    ls_core_model #(.rise_ns(ls_core_rise_ns), .fall_ns(ls_core_fall_ns), .por_v(por_v)) hcore (
        .in(hdl), .out(hls), .vdd(vdd), .vss(vss), .fvdd(vb), .fvss(vs));
    tbuf_model #(tbuf_rise_ns, tbuf_fall_ns) hbuffer (
        .in(hls), .out(ho), .vpwr(vb), .vgnd(vs));

    // Low side, line at the selected code
    select_model #(select_rise_ns, select_fall_ns) lselect (
        .a0(lin), .a1(tpulse), .s(test), .y(lsel), .vdd(vdd), .vss(vss));
    dline_model #(dline_base_rise_ns, dline_base_fall_ns, dline_step_rise_ns, dline_step_fall_ns) lline (
        .in(lsel), .out(ldl), .d0(code0), .d1(code1), .d2(code2), .d3(code3), .vdd(vdd), .vss(vss));
    ls_core_model #(.rise_ns(ls_core_rise_ns), .fall_ns(ls_core_fall_ns), .por_v(por_v)) lcore (
        .in(ldl), .out(lls), .vdd(vdd), .vss(vss), .fvdd(vcc), .fvss(vss));
    tbuf_model #(tbuf_rise_ns, tbuf_fall_ns) lbuffer (
        .in(lls), .out(lo), .vpwr(vcc), .vgnd(vss));

    phdet_model detector (
        .ho(ho), .lo(lo), .en(test), .sign(sign), .vcc(vcc), .vdd(vdd), .vss(vss));
endmodule
