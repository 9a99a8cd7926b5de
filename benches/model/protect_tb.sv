// Model bench, interlock, minimum width and lockout

`timescale 1ns / 1ps

module protect_tb;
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
    parameter real min_width_ns = 1.067;
    parameter real por_v = 2.605;
    parameter real uvlo_fall_v = 2.426;

    // High-side line at code 1000
    localparam real line_rise_ns = dline_base_rise_ns + 8 * dline_step_rise_ns;
    localparam real line_fall_ns = dline_base_fall_ns + 8 * dline_step_fall_ns;

    // Ramp of the floating supply, 1 mV a step
    localparam real ramp_step_v = 0.001;
    localparam real ramp_step_ns = 1.0;

    real hin = 0.0, lin = 0.0, test = 0.0, tpulse = 0.0;
    real vb = 0.0, vs = 0.0, vcc = 0.0, vdd = 0.0, vss = 0.0;
    real ho, lo, sign;
    real stage_in = 0.0, stage_out;
    integer failures = 0;
    integer ho_rises = 0, ho_falls = 0, lo_rises = 0;
    integer stage_rises = 0, stage_falls = 0;
    real ho_rise_at = -1.0, ho_fall_at = -1.0, ho_fall_supply = -1.0, ho_rise_supply = -1.0;
    real stage_rise_at = -1.0, stage_fall_at = -1.0;
    real start, width, expected, level;

    wire ho_high = ho - vs > (vb - vs) / 2;
    wire lo_high = lo - vss > (vcc - vss) / 2;
    wire stage_high = stage_out - vss > (vdd - vss) / 2;

    vioshift_model #(
        .select_rise_ns(select_rise_ns), .select_fall_ns(select_fall_ns),
        .dline_base_rise_ns(dline_base_rise_ns), .dline_base_fall_ns(dline_base_fall_ns),
        .dline_step_rise_ns(dline_step_rise_ns), .dline_step_fall_ns(dline_step_fall_ns),
        .ls_core_rise_ns(ls_core_rise_ns), .ls_core_fall_ns(ls_core_fall_ns),
        .tbuf_rise_ns(tbuf_rise_ns), .tbuf_fall_ns(tbuf_fall_ns),
        .min_width_ns(min_width_ns), .por_v(por_v), .uvlo_fall_v(uvlo_fall_v)
    ) dut (
        .hin(hin), .lin(lin), .ho(ho), .lo(lo), .vb(vb), .vs(vs), .vcc(vcc), .vdd(vdd),
        .vss(vss), .test(test), .tpulse(tpulse),
        .tcode3(vdd), .tcode2(vss), .tcode1(vss), .tcode0(vss),
        .trim3(vdd), .trim2(vss), .trim1(vss), .trim0(vss),
        .sign(sign));

    // Minimum-width stage alone
    min_width_model #(min_width_ns) stage (
        .in(stage_in), .out(stage_out), .vdd(vdd), .vss(vss));

    // Count the output edges
    always @(posedge ho_high) begin
        ho_rises = ho_rises + 1;
        ho_rise_at = $realtime;
        ho_rise_supply = vb - vs;
    end
    always @(negedge ho_high) begin
        ho_falls = ho_falls + 1;
        ho_fall_at = $realtime;
        ho_fall_supply = vb - vs;
    end
    always @(posedge lo_high) lo_rises = lo_rises + 1;
    always @(posedge stage_high) begin
        stage_rises = stage_rises + 1;
        stage_rise_at = $realtime;
    end
    always @(negedge stage_high) begin
        stage_falls = stage_falls + 1;
        stage_fall_at = $realtime;
    end

    function automatic real distance(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input string name, input bit good, input string detail);
        if (good) begin
            $display("protect_tb: pass  %s (%s)", name, detail);
        end else begin
            $display("protect_tb: FAIL  %s (%s)", name, detail);
            failures = failures + 1;
        end
    endtask

    task automatic outputs(input string name, input bit ho_expected, input bit lo_expected);
        check(name, ho_high === ho_expected && lo_high === lo_expected,
              $sformatf("HO %b LO %b, expected %b %b", ho_high, lo_high, ho_expected, lo_expected));
    endtask

    // Move VB in 1 mV steps, VS held
    task automatic ramp(input real target);
        while (vb - vs > target + ramp_step_v / 2) begin
            #(ramp_step_ns) vb = vb - ramp_step_v;
        end
        while (vb - vs < target - ramp_step_v / 2) begin
            #(ramp_step_ns) vb = vb + ramp_step_v;
        end
        #(ramp_step_ns) vb = vs + target;
    endtask

    // Width of the next HO pulse, or -1 if there is none within 20 ns
    task automatic ho_pulse(input real input_ns, output real pulse_ns);
        integer rises, falls;
        rises = ho_rises;
        falls = ho_falls;
        hin = vdd_v;
        #(input_ns) hin = 0.0;
        #20;
        if (ho_rises == rises + 1 && ho_falls == falls + 1) pulse_ns = ho_fall_at - ho_rise_at;
        else pulse_ns = -1.0;
    endtask

    initial begin
        vdd = vdd_v;
        vb = vdrv_v;
        vcc = vdrv_v;
        #20;

        // Interlock, HIN first
        $display("protect_tb: interlock, test mode off");
        hin = vdd_v;
        #10 outputs("interlock HIN alone", 1, 0);
        lin = vdd_v;
        #10 outputs("interlock LIN joins HIN", 0, 0);
        lin = 0.0;
        #10 outputs("interlock LIN falls, HO follows HIN again", 1, 0);
        hin = 0.0;
        #10 outputs("interlock HIN falls", 0, 0);

        // Interlock, LIN first
        lin = vdd_v;
        #10 outputs("interlock LIN alone", 0, 1);
        hin = vdd_v;
        #10 outputs("interlock HIN joins LIN", 0, 0);
        hin = 0.0;
        #10 outputs("interlock HIN falls, LO follows LIN again", 0, 1);
        lin = 0.0;
        #10 outputs("interlock LIN falls", 0, 0);

        // Interlock, both together
        start = ho_rises + lo_rises;
        hin = vdd_v;
        lin = vdd_v;
        #10 outputs("interlock HIN and LIN together", 0, 0);
        check("interlock no pulse when both rise together", ho_rises + lo_rises == start,
              $sformatf("%0d output rises", ho_rises + lo_rises - start));
        hin = 0.0;
        lin = 0.0;
        #10;

        // Test mode drives both paths from TPULSE
        $display("protect_tb: interlock, test mode on");
        test = vdd_v;
        hin = vdd_v;
        lin = vdd_v;
        #10 tpulse = vdd_v;
        #10 outputs("interlock off in test mode, TPULSE high", 1, 1);
        tpulse = 0.0;
        #10 outputs("interlock off in test mode, TPULSE low", 0, 0);
        test = 0.0;
        hin = 0.0;
        lin = 0.0;
        #20;

        // Minimum width of the stage alone
        $display("protect_tb: minimum width %0.3f ns", min_width_ns);
        stage_in = vdd_v;
        #(0.3 * min_width_ns) stage_in = 0.0;
        #(3 * min_width_ns);
        width = stage_fall_at - stage_rise_at;
        check("stage stretches a high pulse of 0.3 widths", stage_rises == 1 && stage_falls == 1
              && distance(width - min_width_ns) < 0.002, $sformatf("%0.3f ns out", width));

        stage_in = vdd_v;
        #(3 * min_width_ns) stage_in = 0.0;
        #(0.3 * min_width_ns) stage_in = vdd_v;
        #(3 * min_width_ns);
        width = stage_rise_at - stage_fall_at;
        check("stage stretches a low pulse of 0.3 widths", stage_rises == 3 && stage_falls == 2
              && distance(width - min_width_ns) < 0.002, $sformatf("%0.3f ns out", width));
        stage_in = 0.0;
        #(3 * min_width_ns);

        stage_in = vdd_v;
        #(1.5 * min_width_ns) stage_in = 0.0;
        #(3 * min_width_ns);
        width = stage_fall_at - stage_rise_at;
        check("stage passes a pulse of 1.5 widths", stage_rises == 4 && stage_falls == 4
              && distance(width - 1.5 * min_width_ns) < 0.002, $sformatf("%0.3f ns out", width));

        stage_in = vdd_v;
        #(0.2 * min_width_ns) stage_in = 0.0;
        #(0.3 * min_width_ns) stage_in = vdd_v;
        #(3 * min_width_ns);
        check("stage absorbs a change inside its hold", stage_rises == 5 && stage_falls == 4
              && stage_high === 1'b1, $sformatf("%0d rises, %0d falls", stage_rises, stage_falls));
        stage_in = 0.0;
        #(3 * min_width_ns);

        // Minimum width through the path
        // A HIN pulse just long enough to pass the line leaves it about as wide
        // as the line's falling delay. The stage stretches it when the minimum
        // width is longer, as it is with the default figures.
        ho_pulse(0.5 * line_rise_ns, width);
        check("HIN pulse of half the line delay is absorbed", width < 0.0,
              $sformatf("HO pulse %0.3f ns", width));

        start = line_rise_ns + 0.02 - (select_fall_ns - select_rise_ns);
        level = start + (select_fall_ns - select_rise_ns) + (line_fall_ns - line_rise_ns);
        expected = (level > min_width_ns ? level : min_width_ns)
                   + (ls_core_fall_ns - ls_core_rise_ns) + (tbuf_fall_ns - tbuf_rise_ns);
        ho_pulse(start, width);
        check("HIN pulse just past the line delay keeps the stage width at HO",
              distance(width - expected) < 0.002 && width >= min_width_ns + (ls_core_fall_ns - ls_core_rise_ns) + (tbuf_fall_ns - tbuf_rise_ns) - 0.002,
              $sformatf("%0.3f ns in, %0.3f ns at the stage, HO %0.3f ns, expected %0.3f ns",
                        start, level, width, expected));

        start = 3.0 * min_width_ns;
        expected = start + (select_fall_ns - select_rise_ns) + (line_fall_ns - line_rise_ns)
                   + (ls_core_fall_ns - ls_core_rise_ns) + (tbuf_fall_ns - tbuf_rise_ns);
        ho_pulse(start, width);
        check("HIN pulse above the minimum width keeps its own width", distance(width - expected) < 0.002,
              $sformatf("%0.3f ns in, HO %0.3f ns, expected %0.3f ns", start, width, expected));

        // Lockout, HIN high through the ramps
        $display("protect_tb: lockout, VB - VS ramped by %0.0f mV/ns", ramp_step_v / ramp_step_ns * 1000);
        hin = vdd_v;
        #10 outputs("lockout HO follows HIN at the full supply", 1, 0);

        start = ho_falls;
        ramp(uvlo_fall_v + 0.05);
        ramp(vdrv_v);
        #10 check("lockout holds above the falling threshold", ho_falls == start && ho_high === 1'b1,
                  $sformatf("%0d HO falls down to %0.3f V", ho_falls - start, uvlo_fall_v + 0.05));

        ramp(2.0);
        #10 check("lockout turns HO off at the falling threshold", ho_falls == start + 1
                  && ho_fall_supply <= uvlo_fall_v && ho_fall_supply > uvlo_fall_v - 0.01,
                  $sformatf("HO fell at %0.3f V, threshold %0.3f V", ho_fall_supply, uvlo_fall_v));

        start = ho_rises;
        ramp(por_v - 0.05);
        hin = 0.0;
        #10 hin = vdd_v;
        #10 check("lockout ignores a HIN edge below the rising threshold", ho_rises == start,
                  $sformatf("%0d HO rises at %0.3f V", ho_rises - start, vb - vs));
        ramp(vdrv_v);
        #10 check("lockout keeps HO off above the rising threshold until a HIN edge",
                  ho_rises == start && ho_high === 1'b0, $sformatf("%0d HO rises", ho_rises - start));
        hin = 0.0;
        #10 hin = vdd_v;
        #10 check("lockout HO back at the next HIN edge", ho_rises == start + 1 && ho_high === 1'b1,
                  $sformatf("%0d HO rises", ho_rises - start));

        // Rising threshold, HIN pulsed every 20 ns on the way up
        ramp(2.0);
        start = ho_rises;
        fork
            ramp(vdrv_v);
            while (ho_rises == start && vb - vs < vdrv_v - ramp_step_v / 2) begin
                hin = 0.0;
                #10 hin = vdd_v;
                #10;
            end
        join
        hin = 0.0;
        #10 check("lockout releases at the rising threshold", ho_rises > start
                  && ho_rise_supply >= por_v && ho_rise_supply < por_v + 0.03,
                  $sformatf("first HO pulse at %0.3f V, threshold %0.3f V", ho_rise_supply, por_v));

        $display("model_protect_failures = %0d", failures);
        $finish;
    end
endmodule
