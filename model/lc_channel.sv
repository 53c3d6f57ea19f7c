`timescale 1ns / 1ps

module lc_channel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] d,
    output real        row,
    output logic       cal_done
);

    localparam int Parameters = 28;

    real vref = 0.5;
    real cell_weight [8];
    real trim_step [3][4];
    real calibration_weight;
    real rounding_weight;
    real lag;
    real tau;
    real comparator_offset;
    real comparator_noise;
    integer seed = 1;

    logic [7:0] bits;
    logic cal, rnd, az, strobe, comp_en, comp;
    logic [3:0] trim5, trim6, trim7;
    logic [3:0] trims [3];

    logic [7:0] switched_bits;
    logic switched_cal, switched_rnd;

    real goal, delayed_goal, approach, origin, held;
    realtime start;

    lc_cal logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .d(d),
        .comp(comp),
        .bits(bits),
        .cal(cal),
        .rnd(rnd),
        .trim5(trim5),
        .trim6(trim6),
        .trim7(trim7),
        .az(az),
        .strobe(strobe),
        .comp_en(comp_en),
        .cal_done(cal_done)
    );

    assign trims[0] = trim5;
    assign trims[1] = trim6;
    assign trims[2] = trim7;

    // switch drivers, transparent while the clock is low
    always @(clk or bits or cal or rnd)
        if (!clk) begin
            switched_bits = bits;
            switched_cal = cal;
            switched_rnd = rnd;
        end

    // A trim source feeds its cell's tail, so it reaches ROW only while its cell is on.
    function automatic real cell_rise(input int k);
        real rise;
        rise = cell_weight[k];
        if (k >= 5)
            for (int j = 0; j < 4; j++)
                if (trims[k - 5][j]) rise += trim_step[k - 5][j];
        return rise;
    endfunction

    function automatic real settled_row();
        real level;
        level = vref;
        for (int k = 0; k < 8; k++)
            if (switched_bits[k]) level += cell_rise(k);
        if (switched_cal) level += calibration_weight;
        if (switched_rnd) level += rounding_weight;
        return level;
    endfunction

    // Weights set by hierarchical assignment are read again at every edge of reset.
    always @(switched_bits or switched_cal or switched_rnd or trim5 or trim6 or trim7 or rst_n)
        goal = settled_row();

    // transport lag of the TIA
    always @(goal) delayed_goal <= #(lag * 1e9) goal;

    // first-order settling from the level at the change
    function automatic real level_at(input realtime now);
        if (!(tau > 0)) return approach;
        return approach + (origin - approach) * $exp(-(now - start) * 1e-9 / tau);
    endfunction

    always @(delayed_goal) begin
        origin = level_at($realtime);
        approach = delayed_goal;
        start = $realtime;
    end

    initial begin
        row = vref;
        origin = vref;
        approach = vref;
        delayed_goal = vref;
    end

    // Row is written every twentieth of tau until it is within 0.1 uV of its goal.
    always begin
        wait (row != approach);
        if (tau > 0) #(tau * 1e9 / 20);
        row = level_at($realtime);
        if ((row - approach) ** 2 < 1e-14) row = approach;
    end

    // parameters are due by reset release
    always @(posedge rst_n) begin
        if (!(tau > 0)) $fatal(1, "lc_channel: tau is %g, it must be positive", tau);
        if (!(lag >= 0)) $fatal(1, "lc_channel: lag is %g, it must not be negative", lag);
        foreach (cell_weight[k])
            if (!(cell_weight[k] > 0))
                $fatal(1, "lc_channel: cell_weight_%0d is %g, it must be positive", k,
                       cell_weight[k]);
    end

    // comparator, auto-zeroed on phase A and decided at the strobe
    always @(az or row) if (az) held = row;

    always @(posedge strobe) begin
        real difference;
        difference = row - held + comparator_offset
                     + comparator_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
        comp = difference > 0;
    end

    initial comp = 1'b0;

    // parameter file of "name value" lines
    function automatic string parameter_name(input int index);
        if (index < 8) return $sformatf("cell_weight_%0d", index);
        if (index < 20) return $sformatf("trim_step_%0d_%0d", 5 + (index - 8) / 4, (index - 8) % 4);
        case (index)
            20: return "calibration_weight";
            21: return "rounding_weight";
            22: return "vref";
            23: return "lag";
            24: return "tau";
            25: return "comparator_offset";
            26: return "comparator_noise";
            default: return "seed";
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < Parameters; index++)
            if (name == parameter_name(index)) return index;
        return -1;
    endfunction

    task automatic load(input string path);
        int file, index, count;
        string line, name;
        real value;
        bit found [Parameters];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "lc_channel: cannot open %s", path);
        foreach (found[k]) found[k] = 0;

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line == "\n" || line == "") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "lc_channel: unreadable line in %s: %s", path, line);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "lc_channel: unknown parameter %s in %s", name, path);
            if (found[index]) $fatal(1, "lc_channel: %s is given twice in %s", name, path);
            found[index] = 1;
            if (index < 8) cell_weight[index] = value;
            else if (index < 20) trim_step[(index - 8) / 4][(index - 8) % 4] = value;
            else
                case (index)
                    20: calibration_weight = value;
                    21: rounding_weight = value;
                    22: vref = value;
                    23: lag = value;
                    24: tau = value;
                    25: comparator_offset = value;
                    26: comparator_noise = value;
                    27: seed = $rtoi(value);
                endcase
        end
        $fclose(file);

        foreach (found[k])
            if (!found[k]) $fatal(1, "lc_channel: %s is missing from %s", parameter_name(k), path);
    endtask

endmodule
