`timescale 1ns / 1ps

module lc_channel_tb;

    localparam int Cases = 500;
    localparam real Lsb = 0.35 / 255;
    localparam logic [3:0] MidTrim = 4'b1000;
    localparam int CycleLimit = 64;
    localparam int CycleTimeout = 100;
    // ROW is read 450 ns after the falling edge, which leaves at least nine time constants.
    localparam realtime ReadDelay = 450;
    localparam real RowTolerance = 0.05 * Lsb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] d = '0;
    real row;
    logic cal_done;

    int failures = 0;
    int case_index;
    integer seed;
    bit beyond;
    logic [2:0][3:0] found;
    int found_cycles;

    lc_channel dut (
        .clk(clk),
        .rst_n(rst_n),
        .d(d),
        .row(row),
        .cal_done(cal_done)
    );

    always #500 clk = !clk;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real normal(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic fail(input string what);
        string range;
        range = beyond ? "beyond the trim range" : "in the trim range";
        failures++;
        $display("case %0d (%s): %s", case_index, range, what);
    endtask

    function automatic real cell_rise(input int k, input logic [3:0] trim);
        real rise;
        rise = dut.cell_weight[k];
        if (k >= 5)
            for (int j = 0; j < 4; j++) if (trim[j]) rise += dut.trim_step[k - 5][j];
        return rise;
    endfunction

    function automatic real expected_row(input logic [7:0] code, input logic [3:0] trim5,
                                         input logic [3:0] trim6, input logic [3:0] trim7);
        real level;
        level = dut.vref;
        for (int k = 0; k < 8; k++)
            if (code[k]) level += cell_rise(k, k == 5 ? trim5 : k == 6 ? trim6 : trim7);
        return level;
    endfunction

    // A top cell's target is the cells below it, with their trims, plus the calibration unit.
    function automatic real target(input int k, input logic [2:0][3:0] trims);
        real sum;
        sum = dut.calibration_weight;
        for (int j = 0; j < k; j++) sum += cell_rise(j, j >= 5 ? trims[j - 5] : 4'd0);
        return sum;
    endfunction

    function automatic logic [3:0] best_code(input int k, input logic [2:0][3:0] trims);
        real error, best_error;
        logic [3:0] best;
        best = '0;
        best_error = 1e9;
        for (int code = 0; code < 16; code++) begin
            error = cell_rise(k, code) - target(k, trims);
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    // Each top cell with its trims off falls short of its target by a gap that trim codes 0 to
    // 15 cover from 0 to 3 LSB. A gap of 0.3 to 2.7 LSB lies inside that range, one of -2.5 to
    // -0.1 or 3.1 to 5.5 LSB beyond it.
    task automatic draw_weights();
        logic [2:0][3:0] trims;
        dut.vref = 0.5;
        for (int k = 0; k < 5; k++)
            dut.cell_weight[k] = (2.0 ** k) * Lsb * (1 + normal(0.02 / $sqrt(2.0 ** k)));
        dut.calibration_weight = Lsb * (1 + normal(0.02));
        dut.rounding_weight = 0.1 * Lsb * (1 + uniform(-0.05, 0.05));
        for (int k = 5; k < 8; k++) begin
            real gap;
            if (!beyond) gap = uniform(0.3, 2.7);
            else if ($dist_uniform(seed, 0, 1) == 0) gap = uniform(-2.5, -0.1);
            else gap = uniform(3.1, 5.5);
            for (int j = 0; j < 4; j++)
                dut.trim_step[k - 5][j] = 0.2 * (2.0 ** j) * Lsb * (1 + uniform(-0.05, 0.05));
            dut.cell_weight[k] = target(k, trims) - gap * Lsb;
            trims[k - 5] = best_code(k, trims);
        end
        dut.lag = uniform(5e-9, 15e-9);
        dut.tau = uniform(20e-9, 40e-9);
        dut.comparator_offset = 0;
        dut.comparator_noise = 0;
        dut.seed = case_index + 1;
    endtask

    task automatic check_row(input logic [7:0] code, input string moment);
        real expected;
        expected = expected_row(code, dut.trim5, dut.trim6, dut.trim7);
        if ((row - expected) ** 2 > RowTolerance ** 2)
            fail($sformatf("%s, ROW at code %0d is %.4f LSB off", moment, code,
                           (row - expected) / Lsb));
    endtask

    // In reset the code passes straight through and the trims sit at mid code.
    task automatic check_reset_state(input string moment);
        if (dut.bits !== d) fail($sformatf("%s, bits %b do not follow D %b", moment, dut.bits, d));
        if (dut.trim5 !== MidTrim || dut.trim6 !== MidTrim || dut.trim7 !== MidTrim)
            fail($sformatf("%s, trims %b %b %b are not at mid code", moment, dut.trim5, dut.trim6,
                           dut.trim7));
        if (cal_done !== 1'b0) fail($sformatf("%s, cal_done is %b", moment, cal_done));
        if (dut.cal !== 1'b0 || dut.rnd !== 1'b0 || dut.strobe !== 1'b0)
            fail($sformatf("%s, cal, rnd or strobe is asserted", moment));
    endtask

    task automatic reset_codes(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            d = $dist_uniform(seed, 0, 255);
            #1 check_reset_state("in reset");
            @(negedge clk);
            #ReadDelay check_row(d, "in reset");
        end
    endtask

    task automatic calibrate(output int cycles);
        realtime release_time;
        @(negedge clk);
        #200 rst_n = 1'b1;
        release_time = $realtime;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CycleTimeout) begin
            @(posedge clk or posedge cal_done);
            if (cal_done === 1'b1) break;
            cycles++;
        end
        if (cal_done !== 1'b1) begin
            fail($sformatf("cal_done did not rise within %0d cycles", CycleTimeout));
            return;
        end
        cycles = $rtoi(($realtime - release_time + 999) / 1000);
        if (cycles > CycleLimit) fail($sformatf("cal_done rose after %0d cycles", cycles));
    endtask

    task automatic trimmed_codes(input int cycles);
        logic [3:0] held [3];
        held[0] = dut.trim5;
        held[1] = dut.trim6;
        held[2] = dut.trim7;
        repeat (cycles) begin
            @(negedge clk);
            d = $dist_uniform(seed, 0, 255);
            @(posedge clk);
            #1;
            if (dut.bits !== d)
                fail($sformatf("after calibration, bits %b do not follow D %b", dut.bits, d));
            @(negedge clk);
            #ReadDelay check_row(d, "after calibration");
            if (dut.trim5 !== held[0] || dut.trim6 !== held[1] || dut.trim7 !== held[2])
                fail("after calibration, the trims moved");
            if (cal_done !== 1'b1) fail("after calibration, cal_done fell");
        end
    endtask

    task automatic run_case();
        int cycles, stop_cycle;
        logic [3:0] best [3];

        rst_n = 1'b0;
        draw_weights();
        reset_codes(4);

        // full calibration
        calibrate(cycles);
        found[0] = dut.trim5;
        found[1] = dut.trim6;
        found[2] = dut.trim7;
        found_cycles = cycles;
        for (int i = 0; i < 3; i++) begin
            int gap;
            best[i] = best_code(5 + i, found);
            gap = int'(found[i]) - int'(best[i]);
            if (gap > 1 || gap < -1)
                fail($sformatf("cell %0d trimmed to code %0d, best code %0d", 5 + i, found[i],
                               best[i]));
        end
        trimmed_codes(6);

        // reset in the middle of a search, at a random point of a random cycle
        rst_n = 1'b0;
        reset_codes(2);
        @(negedge clk);
        #200 rst_n = 1'b1;
        stop_cycle = $dist_uniform(seed, 1, 54);
        repeat (stop_cycle) @(posedge clk);
        #($dist_uniform(seed, 1, 999)) rst_n = 1'b0;
        #1 check_reset_state("reset in the search");
        reset_codes(2);
        calibrate(cycles);
        if (dut.trim5 !== found[0] || dut.trim6 !== found[1] || dut.trim7 !== found[2])
            fail($sformatf({"search restarted after cycle %0d ended at trims %0d %0d %0d, ",
                            "not %0d %0d %0d"}, stop_cycle, dut.trim5, dut.trim6, dut.trim7,
                           found[0], found[1], found[2]));
        if (cycles != found_cycles)
            fail($sformatf("search restarted after cycle %0d took %0d cycles, not %0d",
                           stop_cycle, cycles, found_cycles));
        trimmed_codes(2);
    endtask

    initial begin
        for (case_index = 0; case_index < Cases; case_index++) begin
            seed = 1000 + case_index;
            beyond = case_index % 5 == 4;
            run_case();
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
