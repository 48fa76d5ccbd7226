`timescale 1ns/1ps

// self-checking bench of the trim search (rtl/ar_trim.sv) in a model of its loop at the trim
// conditions: vout forced at 3.00 V, the divider's tap following sar, a comparator on the tap that
// is hysteretic in run and memory-free in test. The search truncates: the code it must find is the
// highest c with V_H(c) <= vout (0 if none), V_H(c) being vout's upper threshold at code c in test
// mode, offset and test-mode tap offset included.
module trim_rtl_tb #(
    // test-mode tap ratio over its run value, relative: the divider's test offset segment
    // (divider bench, typical: 0.53 %, 0.49 % at code 5 to 0.57 % at code 26)
    parameter real TEST_OFFSET = 0.0053
);

    localparam real T_CLK = 50.0;
    localparam real DT = 5.0;
    localparam real VOUT = 3.00;
    localparam real VREF = 0.6;

    // divider string: 37 units and 31 trim steps, code 0 the highest ratio
    localparam real R_UNIT = 116.6e3;
    localparam real R_STEP = 5.3e3;
    localparam real R_LOW = 7.0 * R_UNIT;
    localparam real R_ALL = 37.0 * R_UNIT + 31.0 * R_STEP;

    // code step: the caps carry all but a fifth at once (20 of 110 mV left 0.1 us after the
    // largest step), the rest decays with the string
    localparam real SLOW_SHARE = 0.215;
    localparam real TAU = 600.0;

    // a decision reads vout low by the tap's residual from its three-step approach, about
    // 0.45 mV at the tap after SETTLE cycles: one code low is the design's answer this close
    // above a threshold
    localparam real GUARD = 0.004;

    localparam real T_CMP = 30.0;
    // hysteresis at the tap in run, 20 mV at vout at code 31
    localparam real H_MAX = 0.020 * R_LOW / R_ALL;

    localparam int N_RANDOM = 256;
    localparam int N_PLACES = 5;
    localparam int N_CASES = 32 * N_PLACES + N_RANDOM;
    localparam int RESET_CYCLES = 100;
    localparam int DONE_LIMIT = 1000;
    localparam int HOLD_CYCLES = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] sar;
    logic       done;

    ar_trim dut (.*);

    always #(T_CLK / 2) clk = ~clk;

    // the part: upper threshold and hysteresis at the tap
    real vth = VREF;
    real hyst = H_MAX;

    function automatic real ratio(input int c);
        return (R_LOW + (31 - c) * R_STEP) / R_ALL;
    endfunction

    // tap ratio in test mode
    function automatic real test_ratio(input int c);
        return ratio(c) * (1.0 + TEST_OFFSET);
    endfunction

    function automatic real v_high(input int c);
        return vth / test_ratio(c);
    endfunction

    function automatic int defined_code();
        int c;
        defined_code = 0;
        for (c = 0; c < 32; c++) if (v_high(c) <= VOUT) defined_code = c;
    endfunction

    // vout within the hysteresis below V_H(31), or within the settling guard below that: where a
    // comparator with memory in test mode leaves code 31 unable to set the run state
    function automatic bit top_window();
        return VOUT >= (vth - hyst) / test_ratio(31) - GUARD && VOUT < v_high(31);
    endfunction

    // tap: settled value less a slow part left over from steps of its ratio (code or test)
    int   tap_code = 16;
    real  tap_ratio;
    real  lag = 0.0;
    real  tap;
    real  decay;
    logic run_state = 1'b0;

    initial begin
        decay = $exp(-DT / TAU);
        tap_ratio = ratio(tap_code);
    end

    always #(DT) begin
        real target;
        if (!$isunknown(sar)) tap_code = int'(sar);
        target = test === 1'b1 ? test_ratio(tap_code) : ratio(tap_code);
        if (target != tap_ratio) begin
            lag = lag + SLOW_SHARE * VOUT * (target - tap_ratio);
            tap_ratio = target;
        end
        lag = lag * decay;
        tap = VOUT * tap_ratio - lag;
        // test: hysteresis held in its run-state position, one threshold both ways
        if (test === 1'b1) run_state = tap < vth;
        else if (tap >= vth) run_state = 1'b0;
        else if (tap < vth - hyst) run_state = 1'b1;
        cmp <= #(T_CMP) run_state;
    end

    int failures = 0;
    int top_code_misses = 0;
    int near_threshold = 0;
    int cases = 0;
    int longest = 0;

    // tester: test high, a reset pulse released at some phase of the clock, wait for done
    task automatic run_case(input string label);
        int   defined;
        int   cycles;
        logic [4:0] found;
        string what;
        defined = defined_code();
        test = 1'b1;
        rst_n = 1'b0;
        #1;
        tap_code = 16;
        tap_ratio = test_ratio(16);
        lag = 0.0;
        run_state = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #((cases * 13) % 50 + 0.5);
        rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        found = sar;
        if (cycles > longest) longest = cycles;
        what = $sformatf("%s: offset %.2f mV, hysteresis %.2f mV (%.1f mV at vout at code 31), vout - V_H(%0d) %.2f mV, defined %0d",
                         label, 1e3 * (vth - VREF), 1e3 * hyst, 1e3 * hyst / ratio(31), defined,
                         1e3 * (VOUT - v_high(defined)), defined);
        if (done !== 1'b1) begin
            failures++;
            $display("FAIL %s, no done in %0d cycles", what, DONE_LIMIT);
        end else begin
            repeat (HOLD_CYCLES) @(posedge clk);
            if (sar !== found || done !== 1'b1) begin
                failures++;
                $display("FAIL %s, found %0d, not held: sar %b, done %b", what, found, sar, done);
            end else if (found !== 5'(defined)) begin
                if (top_window() && int'(found) > defined) begin
                    top_code_misses++;
                    $display("TOP-CODE MISS %s, found %0d", what, found);
                end else if (int'(found) == defined - 1 && VOUT - v_high(defined) < GUARD) begin
                    near_threshold++;
                    $display("NEAR THRESHOLD %s, found %0d", what, found);
                end else begin
                    failures++;
                    $display("FAIL %s, found %0d", what, found);
                end
            end
        end
        cases++;
    endtask

    // vout at a share of the step above V_H(c): vout = V_H(c) + share (V_H(c+1) - V_H(c))
    function automatic real placed(input int c, input real share);
        return VOUT / (1.0 / test_ratio(c)
                       + share * (1.0 / test_ratio(c + 1) - 1.0 / test_ratio(c)));
    endfunction

    int seed = 20260611;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($urandom(seed) % 1000001) / 1.0e6;
    endfunction

    initial begin
        int c, k;
        real share;
        #3;
        for (c = 0; c < 32; c++) begin
            for (k = 0; k < N_PLACES; k++) begin
                share = (k + 0.5) / N_PLACES;
                vth = placed(c, share);
                hyst = H_MAX;
                run_case($sformatf("code %0d at %.1f of its step", c, share));
            end
        end
        // a spread of offsets over and beyond the trim span, and of hysteresis
        for (k = 0; k < N_RANDOM; k++) begin
            vth = (VREF + uniform(-0.060, 0.062)) * (1.0 + TEST_OFFSET);
            hyst = H_MAX * uniform(0.05, 1.0);
            run_case($sformatf("random %0d", k));
        end
        if (cases != N_CASES) $fatal(1, "trim_rtl_tb: %0d cases run, %0d planned", cases, N_CASES);
        $display("cases: %0d, test offset %.2f %%, longest search %0d cycles (%.1f us)", cases,
                 1e2 * TEST_OFFSET, longest, longest * T_CLK / 1e3);
        $display("failures = %0d", failures);
        $display("top_code_misses = %0d", top_code_misses);
        $display("near_threshold = %0d", near_threshold);
        $finish;
    end

endmodule
