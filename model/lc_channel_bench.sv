`timescale 1ns / 1ps

module lc_channel_bench;

    localparam int SineSamples = 16384;
    localparam int SineCycles = 33;
    localparam int CalibrationTimeout = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] d = '0;
    real row;
    logic cal_done;

    string parameters, folder;
    int cycles;
    int powerups;

    lc_channel dut (
        .clk(clk),
        .rst_n(rst_n),
        .d(d),
        .row(row),
        .cal_done(cal_done)
    );

    // 1 MHz clock, rising at the half microsecond
    always begin
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    end

    function automatic logic [7:0] sine_code(input int sample);
        real phase;
        phase = 2.0 * 3.141592653589793 * SineCycles * sample / SineSamples;
        return 8'($rtoi(127.5 + 127.5 * $sin(phase) + 0.5));
    endfunction

    // Each ramp code is held for two cycles and read 20 ns before the second falling edge, so
    // the level is the code's whether the code path is registered or follows d.
    task automatic ramp(input string name);
        int file;
        file = $fopen({folder, "/", name}, "w");
        if (file == 0) $fatal(1, "lc_channel_bench: cannot write %s/%s", folder, name);
        $fdisplay(file, "code row_v");
        for (int code = 0; code < 256; code++) begin
            @(negedge clk);
            d = 8'(code);
            @(negedge clk);
            #980;
            $fdisplay(file, "%0d %.9e", code, row);
        end
        $fclose(file);
    endtask

    // A sine code put on d at a falling edge is registered at the rising edge and reaches the
    // switches at the next falling edge, so its level is read 20 ns before the one after.
    task automatic sine(input string name);
        int file;
        logic [7:0] previous;
        file = $fopen({folder, "/", name}, "w");
        if (file == 0) $fatal(1, "lc_channel_bench: cannot write %s/%s", folder, name);
        $fdisplay(file, "sample code row_v");
        for (int k = 0; k <= SineSamples; k++) begin
            @(negedge clk);
            if (k < SineSamples) d = sine_code(k);
            #980;
            if (k > 0) $fdisplay(file, "%0d %0d %.9e", k - 1, previous, row);
            previous = d;
        end
        $fclose(file);
    endtask

    task automatic calibrate();
        #200 rst_n = 1'b1;
        cycles = 0;
        while (!cal_done) begin
            @(posedge clk);
            cycles++;
            if (cycles > CalibrationTimeout)
                $fatal(1, "lc_channel_bench: no cal_done within %0d cycles", CalibrationTimeout);
        end
    endtask

    // Each power-up asserts reset for three cycles and calibrates again, and the comparator
    // draws its noise anew from the running seed.
    task automatic powerup_trims(input string name);
        int file;
        file = $fopen({folder, "/", name}, "w");
        if (file == 0) $fatal(1, "lc_channel_bench: cannot write %s/%s", folder, name);
        $fdisplay(file, "powerup trim5 trim6 trim7");
        for (int k = 0; k < powerups; k++) begin
            @(negedge clk);
            d = '0;
            rst_n = 1'b0;
            repeat (3) @(negedge clk);
            calibrate();
            $fdisplay(file, "%0d %0d %0d %0d", k, dut.trim5, dut.trim6, dut.trim7);
        end
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "lc_channel_bench: no +parameters=FILE");
        if (!$value$plusargs("folder=%s", folder))
            $fatal(1, "lc_channel_bench: no +folder=DIR");
        if (!$value$plusargs("powerups=%d", powerups))
            $fatal(1, "lc_channel_bench: no +powerups=COUNT");
        dut.load(parameters);

        // untrimmed ramp in reset
        repeat (10) @(negedge clk);
        ramp("raw_ramp.txt");
        d = '0;

        // calibration
        repeat (10) @(negedge clk);
        calibrate();
        $display("cal_cycles = %0d", cycles);
        $display("trim5 = %0d", dut.trim5);
        $display("trim6 = %0d", dut.trim6);
        $display("trim7 = %0d", dut.trim7);

        ramp("ramp.txt");
        sine("sine.txt");
        powerup_trims("powerups.txt");
        $finish;
    end

endmodule
