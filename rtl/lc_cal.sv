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
            cal <= 1'b0;
            rnd <= 1'b0;
            az <= 1'b1;
            strobe <= 1'b0;
            comp_en <= 1'b1;
            cal_done <= 1'b0;
        end else begin
            cal <= next_phase == PhaseB || next_phase == PhaseC;
            rnd <= next_phase == PhaseB || next_phase == PhaseC;
            az <= next_phase == Settle || next_phase == SettleA || next_phase == PhaseA;
            strobe <= next_phase == PhaseC;
            comp_en <= next_phase != Done;
            cal_done <= next_phase == Done;
        end
    end

    // code path, live while reset is asserted and after calibration
    assign target_code = 8'b0010_0000 << next_target;

    always_ff @(posedge clk) begin
        if (!rst_n || next_phase == Done) bits <= d;
        else if (next_phase == SettleA || next_phase == PhaseA) bits <= target_code;
        else if (next_phase == PhaseB || next_phase == PhaseC) bits <= target_code - 8'd1;
        else bits <= '0;
    end

    assign trim5 = trims[0];
    assign trim6 = trims[1];
    assign trim7 = trims[2];

endmodule
