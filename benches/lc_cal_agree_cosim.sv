`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, so the ports are packed here
module lc_cal_agree_cosim (
    input  logic [10:0] inputs,
    output logic [25:0] outputs
);

    localparam logic [7:0] Trigger = 8'd90;
    localparam int States = 18;

    logic clk, rst_n, cal_done;
    logic [7:0] d, bits;
    logic cal, rnd;
    logic [3:0] trim5, trim6, trim7;
    logic [4:0] state;
    logic forcing;

    logic [7:0] forced_bits;
    logic forced_cal, forced_rnd;
    logic [3:0] forced_trims [3];
    logic [3:0] held_trims [3];

    assign clk = inputs[10];
    assign rst_n = inputs[9];
    assign d = inputs[8:1];

    lc_cal logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .d(d),
        .comp(inputs[0]),
        .bits(bits),
        .cal(cal),
        .rnd(rnd),
        .trim5(trim5),
        .trim6(trim6),
        .trim7(trim7),
        .az(outputs[3]),
        .strobe(outputs[2]),
        .comp_en(outputs[1]),
        .cal_done(cal_done)
    );

    // After calibration, the trigger code on D starts a sequence of one-cycle states: all off,
    // then each trimmed cell alone at trim code 0 and with each trim bit alone, then the
    // calibration unit and the rounding source alone.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) state <= '0;
        else if (state == 0 && cal_done && d == Trigger) state <= 5'd1;
        else if (state != 0 && state <= States) state <= state + 5'd1;

    always_comb begin
        int step;
        forced_bits = '0;
        forced_cal = 1'b0;
        forced_rnd = 1'b0;
        forced_trims[0] = trim5;
        forced_trims[1] = trim6;
        forced_trims[2] = trim7;
        step = int'(state) - 2;
        if (step >= 0 && step < 15) begin
            forced_bits = 8'b0010_0000 << (step / 5);
            forced_trims[step / 5] = step % 5 == 0 ? 4'd0 : 4'(1 << (step % 5 - 1));
        end
        if (step == 15) forced_cal = 1'b1;
        if (step == 16) forced_rnd = 1'b1;
    end

    // Forced trims change on the falling edge, with the code at the switches, because a trim
    // source takes about half a cycle to settle and a level is read late in the cycle after
    // that edge.
    always_ff @(negedge clk)
        for (int k = 0; k < 3; k++) held_trims[k] <= forced_trims[k];

    assign forcing = state != 0 && state <= States;
    assign outputs[25:18] = forcing ? forced_bits : bits;
    assign outputs[17] = forcing ? forced_cal : cal;
    assign outputs[16] = forcing ? forced_rnd : rnd;
    assign outputs[15:12] = forcing ? held_trims[0] : trim5;
    assign outputs[11:8] = forcing ? held_trims[1] : trim6;
    assign outputs[7:4] = forcing ? held_trims[2] : trim7;
    assign outputs[0] = cal_done;

endmodule
