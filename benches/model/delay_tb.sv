// Model bench, HIN to HO through the model

`timescale 1ns / 1ps

module delay_tb;
    parameter real vdd_v = 1.8;
    parameter real vdrv_v = 3.3;
    parameter real select_rise_ns = 0.108;
    parameter real select_fall_ns = 0.149;
    parameter real dline_base_rise_ns = 0.275;
    parameter real dline_base_fall_ns = 0.302;
    parameter real dline_step_rise_ns = 0.079;
    parameter real dline_step_fall_ns = 0.073;
    parameter real ls_core_rise_ns = 0.705;
    parameter real ls_core_fall_ns = 0.642;
    parameter real tbuf_rise_ns = 0.716;
    parameter real tbuf_fall_ns = 0.749;

    real hin = 0.0;
    real vs = 0.0;
    real vb = 0.0;
    real vcc = 0.0;
    real vdd = 0.0;
    real vss = 0.0;
    real code_high, code_low;
    real ho, lo, sign;
    real hin_rise = -1.0, hin_fall = -1.0, ho_rise = -1.0, ho_fall = -1.0;
    logic ho_high = 1'b0;

    vioshift_model #(
        .select_rise_ns(select_rise_ns), .select_fall_ns(select_fall_ns),
        .dline_base_rise_ns(dline_base_rise_ns), .dline_base_fall_ns(dline_base_fall_ns),
        .dline_step_rise_ns(dline_step_rise_ns), .dline_step_fall_ns(dline_step_fall_ns),
        .ls_core_rise_ns(ls_core_rise_ns), .ls_core_fall_ns(ls_core_fall_ns),
        .tbuf_rise_ns(tbuf_rise_ns), .tbuf_fall_ns(tbuf_fall_ns)
    ) dut (
        .hin(hin), .lin(vss), .ho(ho), .lo(lo), .vb(vb), .vs(vs), .vcc(vcc), .vdd(vdd),
        .vss(vss), .test(vss), .tpulse(vss),
        .tcode3(code_high), .tcode2(code_low), .tcode1(code_low), .tcode0(code_low),
        .trim3(code_high), .trim2(code_low), .trim1(code_low), .trim0(code_low),
        .sign(sign));

    // Time the HO edges at half the floating supply
    always @(ho) begin
        if (!ho_high && ho - vs > vdrv_v / 2) begin
            ho_high = 1'b1;
            if (ho_rise < 0.0) ho_rise = $realtime;
        end else if (ho_high && ho - vs < vdrv_v / 2) begin
            ho_high = 1'b0;
            if (ho_fall < 0.0) ho_fall = $realtime;
        end
    end

    // Power up, then one HIN pulse as on the delay bench
    initial begin
        code_low = 0.0;
        vdd = vdd_v;
        vb = vdrv_v;
        vcc = vdrv_v;
        code_high = vdd_v;
        #5 hin = vdd_v;
        hin_rise = $realtime;
        #20 hin = 0.0;
        hin_fall = $realtime;
        #20;

        $display("delay_tb: HO rose at %0.3f ns and fell at %0.3f ns", ho_rise, ho_fall);
        if (ho_rise > hin_rise) $display("model_rise_ns = %0.4f", ho_rise - hin_rise);
        if (ho_fall > hin_fall) $display("model_fall_ns = %0.4f", ho_fall - hin_fall);
        $finish;
    end
endmodule
