`timescale 1ns / 1ps

module lc_cal_reset_tb;

    localparam int Cases = 6;
    localparam int Outputs = 26;
    localparam realtime HalfPeriod = 500;

    int unknowns = 0;
    int reports = 0;

    // Case c holds reset low from time zero (even c) or from unknown (odd c). Its clock runs
    // (c / 2 == 0), is stopped low (c / 2 == 1) or is stopped high (c / 2 == 2) for the first
    // 5 us of reset. Reset and clock take their declared values, which raise no event, so a
    // reset held from time zero shows no falling edge.
    logic clk [Cases] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1};
    logic rst_n [Cases] = '{1'b0, 1'bx, 1'b0, 1'bx, 1'b0, 1'bx};
    logic [7:0] d [Cases] = '{8'h5a, 8'h5a, 8'h5a, 8'h5a, 8'h5a, 8'h5a};
    logic comp [Cases] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
    logic [Outputs-1:0] outputs [Cases];

    for (genvar c = 0; c < Cases; c++) begin : dut
        lc_cal logic_core (
            .clk(clk[c]),
            .rst_n(rst_n[c]),
            .d(d[c]),
            .comp(comp[c]),
            .bits(outputs[c][25:18]),
            .cal(outputs[c][17]),
            .rnd(outputs[c][16]),
            .trim5(outputs[c][15:12]),
            .trim6(outputs[c][11:8]),
            .trim7(outputs[c][7:4]),
            .az(outputs[c][3]),
            .strobe(outputs[c][2]),
            .comp_en(outputs[c][1]),
            .cal_done(outputs[c][0])
        );
    end

    task automatic check(input int c, input string moment);
        int count;
        count = 0;
        // Icarus 13 gives 1 for $isunknown of one bit of an array element, so each bit is
        // compared with both levels instead.
        for (int k = 0; k < Outputs; k++)
            if (outputs[c][k] !== 1'b0 && outputs[c][k] !== 1'b1) count++;
        if (count > 0) begin
            unknowns += count;
            if (reports < 20) $display("case %0d, %s at %0t: outputs %b", c, moment, $time,
                                       outputs[c]);
            reports++;
        end
    endtask

    for (genvar c = 0; c < Cases; c++) begin : drive
        initial begin
            #1;
            if (c % 2 == 1) #99 rst_n[c] = 1'b0;

            // reset asserted
            fork
                if (c / 2 == 0) begin
                    repeat (20) #HalfPeriod clk[c] = !clk[c];
                end else begin
                    #(10 * HalfPeriod);
                    repeat (10) #HalfPeriod clk[c] = !clk[c];
                end
                repeat (100) begin
                    #97 check(c, "in reset");
                    d[c] = $urandom;
                    comp[c] = $urandom;
                end
            join

            // release and calibration
            #(HalfPeriod / 3) rst_n[c] = 1'b1;
            fork
                repeat (160) #HalfPeriod clk[c] = !clk[c];
                repeat (800) begin
                    #99 check(c, "after release");
                    d[c] = $urandom;
                    comp[c] = $urandom;
                end
            join
        end
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #200000;
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
