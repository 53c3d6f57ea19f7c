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

    localparam logic [2:0] LastSettleCycle = 3'd2;
    localparam logic [3:0] MidTrim = 4'b1000;
    localparam logic [2:0] UpStep = 3'd4;
    localparam logic [2:0] LastStep = 3'd5;

    typedef enum logic [2:0] {
        Settle,
        FirstA,
        SecondA,
        PhaseB,
        LastStrobe,
        Done
    } phase_t;

    phase_t phase, next_phase;
    logic [2:0] settle_count;
    logic [1:0] target, next_target;
    logic [2:0] step, next_step;
    logic [1:0] decided_target;
    logic [2:0] decided_step;
    logic [3:0] trims [3];
    logic [3:0] next_trims [3];
    logic [3:0] shown [3];
    logic [3:0] next_shown [3];
    logic [7:0] target_code;
    logic [7:0] bits_registered;
    logic cal_registered, rnd_registered, az_registered, strobe_registered;
    logic az_late, strobe_late;
    logic comp_en_registered, done_registered;

    // sequence
    // Each cell takes six trials of three cycles: its four trim bits from the MSB, then one code
    // up and the code itself. The last two correct a final code that one noisy decision left a
    // code away from its target.
    always_comb begin
        next_phase = phase;
        next_target = target;
        next_step = step;
        case (phase)
            Settle: if (settle_count == LastSettleCycle) next_phase = FirstA;
            FirstA: next_phase = SecondA;
            SecondA: next_phase = PhaseB;
            PhaseB: begin
                if (step != LastStep) begin
                    next_phase = FirstA;
                    next_step = step + 3'd1;
                end else if (target != 2'd2) begin
                    next_phase = FirstA;
                    next_step = '0;
                    next_target = target + 2'd1;
                end else next_phase = LastStrobe;
            end
            default: next_phase = Done;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= Settle;
            settle_count <= '0;
            target <= '0;
            step <= '0;
            decided_target <= '0;
            decided_step <= '0;
        end else begin
            phase <= next_phase;
            target <= next_target;
            step <= next_step;
            if (phase == Settle) settle_count <= settle_count + 3'd1;
            if (phase == PhaseB) begin
                decided_target <= target;
                decided_step <= step;
            end
        end
    end

    // decisions
    // A trial keeps its code when ROW was lower with the top target alone (phase A) than with
    // the cells below it, the calibration unit and the rounding source (phase B).
    function automatic logic [3:0] decided_code(input logic [3:0] code, input logic [2:0] trial,
                                                input logic lower);
        logic [1:0] bit_index;
        decided_code = code;
        if (trial < UpStep) begin
            bit_index = 2'(3 - trial);
            if (!lower) decided_code[bit_index] = 1'b0;
            if (bit_index != 2'd0) decided_code[bit_index - 2'd1] = 1'b1;
        end else if (trial == UpStep) begin
            if (lower && code != 4'd15) decided_code = code + 4'd1;
        end else if (!lower && code != 4'd0) decided_code = code - 4'd1;
    endfunction

    always_comb begin
        for (int k = 0; k < 3; k++) next_trims[k] = trims[k];
        if (strobe_registered)
            next_trims[decided_target] = decided_code(trims[decided_target], decided_step, comp);
        for (int k = 0; k < 3; k++) begin
            next_shown[k] = next_trims[k];
            if ((phase == FirstA || phase == SecondA || phase == PhaseB) && k == int'(target)
                && step == UpStep && next_trims[k] != 4'd15)
                next_shown[k] = next_trims[k] + 4'd1;
        end
    end

    // The decision is read and the trims change on the falling edge, half a cycle after the
    // strobe, when the latch has long resolved and the next trial's code reaches the switches.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 3; k++) begin
                trims[k] <= MidTrim;
                shown[k] <= MidTrim;
            end
            az_late <= 1'b1;
            strobe_late <= 1'b0;
        end else begin
            for (int k = 0; k < 3; k++) begin
                trims[k] <= next_trims[k];
                shown[k] <= next_shown[k];
            end
            az_late <= az_registered;
            strobe_late <= strobe_registered;
        end
    end

    // controls, registered from the next phase so they change just after the rising edge
    // The comparator is biased and auto-zeroes from reset on, because its 4 pF sampling
    // capacitors charge from weak sources. The auto-zero switch closes on the falling edge,
    // with the trial's code at the switches and the latch idle, and opens on the rising edge that
    // starts phase B. The strobe lasts from the rising edge after phase B to the falling edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_registered <= 1'b0;
            rnd_registered <= 1'b0;
            az_registered <= 1'b1;
            strobe_registered <= 1'b0;
            comp_en_registered <= 1'b1;
            done_registered <= 1'b0;
        end else begin
            cal_registered <= next_phase == PhaseB;
            rnd_registered <= next_phase == PhaseB;
            az_registered <= next_phase == Settle || next_phase == FirstA
                             || next_phase == SecondA;
            strobe_registered <= phase == PhaseB;
            comp_en_registered <= next_phase != Done;
            done_registered <= next_phase == Done;
        end
    end

    // code path, live while reset is asserted and after calibration
    assign target_code = 8'b0010_0000 << next_target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bits_registered <= '0;
        else if (next_phase == Done) bits_registered <= d;
        else if (next_phase == FirstA || next_phase == SecondA) bits_registered <= target_code;
        else if (next_phase == PhaseB) bits_registered <= target_code - 8'd1;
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
    assign az = !rst_n | (az_registered & az_late);
    assign strobe = rst_n & strobe_registered & !strobe_late;
    assign comp_en = !rst_n | comp_en_registered;
    assign cal_done = rst_n & done_registered;

    assign trim5 = rst_n ? shown[0] : MidTrim;
    assign trim6 = rst_n ? shown[1] : MidTrim;
    assign trim7 = rst_n ? shown[2] : MidTrim;

endmodule
