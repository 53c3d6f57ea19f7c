`timescale 1ns / 1ps

module lc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] d,
    input  logic       comp,
    output logic [7:0] bits,
    output logic       cal,
    output logic       rnd,
    output logic [3:0] trim5,
    output logic [3:0] trim6,
    output logic [3:0] trim7,
    output logic       az,
    output logic       strobe,
    output logic       comp_en,
    output logic       cal_done
);

    localparam logic [2:0] LastSettleCycle = 3'd7;
    localparam logic [3:0] MidTrim = 4'b1000;

    typedef enum logic [2:0] {
        Settle,
        SettleA,
        PhaseA,
        PhaseB,
        PhaseC,
        Done
    } phase_t;

    phase_t phase, next_phase;
    logic [2:0] settle_count;
    logic [1:0] target, next_target;
    logic [1:0] trim_bit;
    logic [3:0] trims [3];
    logic [7:0] target_code;
    logic [7:0] bits_registered;
    logic cal_registered, rnd_registered, az_registered, strobe_registered;
    logic comp_en_registered, done_registered;

    // sequence
    always_comb begin
        next_phase = phase;
        next_target = target;
        case (phase)
            Settle: if (settle_count == LastSettleCycle) next_phase = SettleA;
            SettleA: next_phase = PhaseA;
            PhaseA: next_phase = PhaseB;
            PhaseB: next_phase = PhaseC;
            PhaseC: begin
                if (trim_bit != 2'd0) next_phase = SettleA;
                else if (target != 2'd2) begin
                    next_phase = SettleA;
                    next_target = target + 2'd1;
                end else next_phase = Done;
            end
            default: next_phase = Done;
        endcase
    end

    // Each trial keeps its bit when ROW was lower with the top target alone (phase A) than with
    // the cells below it, the calibration unit and the rounding source (phase B).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= Settle;
            settle_count <= '0;
            target <= '0;
            trim_bit <= 2'd3;
            trims[0] <= MidTrim;
            trims[1] <= MidTrim;
            trims[2] <= MidTrim;
        end else begin
            phase <= next_phase;
            target <= next_target;
            if (phase == Settle) settle_count <= settle_count + 3'd1;
            if (phase == PhaseC) begin
                if (!comp) trims[target][trim_bit] <= 1'b0;
                if (trim_bit != 2'd0) begin
                    trims[target][trim_bit - 2'd1] <= 1'b1;
                    trim_bit <= trim_bit - 2'd1;
                end else begin
                    trim_bit <= 2'd3;
                end
            end
        end
    end

    // controls, registered from the next phase so they change just after the rising edge
    // The comparator is biased and auto-zeroes from reset on, because its 4 pF sampling
    // capacitors charge from weak sources and were still creeping at the first trial when the
    // bias came on only at reset release. Each trial holds phase A for two cycles, since its
    // code reaches ROW only at the falling edge and half a cycle left the auto-zero loop
    // unsettled by about 0.1 LSB.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_registered <= 1'b0;
            rnd_registered <= 1'b0;
            az_registered <= 1'b1;
            strobe_registered <= 1'b0;
            comp_en_registered <= 1'b1;
            done_registered <= 1'b0;
        end else begin
            cal_registered <= next_phase == PhaseB || next_phase == PhaseC;
            rnd_registered <= next_phase == PhaseB || next_phase == PhaseC;
            az_registered <= next_phase == Settle || next_phase == SettleA || next_phase == PhaseA;
            strobe_registered <= next_phase == PhaseC;
            comp_en_registered <= next_phase != Done;
            done_registered <= next_phase == Done;
        end
    end

    // code path, live while reset is asserted and after calibration
    assign target_code = 8'b0010_0000 << next_target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bits_registered <= '0;
        else if (next_phase == Done) bits_registered <= d;
        else if (next_phase == SettleA || next_phase == PhaseA) bits_registered <= target_code;
        else if (next_phase == PhaseB || next_phase == PhaseC)
            bits_registered <= target_code - 8'd1;
        else bits_registered <= '0;
    end

    // Every output is gated by rst_n itself, so it is known as soon as reset is asserted. A reset
    // held low from power-up has no falling edge, and the registers above stay unknown in
    // simulation until the first clock edge. While reset is asserted D passes straight to the
    // drivers, which pass it on the falling clock edge, and release turns the code to the
    // settling code 0.
    assign bits = rst_n ? bits_registered : d;
    assign cal = rst_n & cal_registered;
    assign rnd = rst_n & rnd_registered;
    assign az = !rst_n | az_registered;
    assign strobe = rst_n & strobe_registered;
    assign comp_en = !rst_n | comp_en_registered;
    assign cal_done = rst_n & done_registered;

    assign trim5 = rst_n ? trims[0] : MidTrim;
    assign trim6 = rst_n ? trims[1] : MidTrim;
    assign trim7 = rst_n ? trims[2] : MidTrim;

endmodule
