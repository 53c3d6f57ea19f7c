import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lerpcurrent import agree
from lerpcurrent.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_agree  # noqa: E402

DEVICE_LINE = re.compile(r"^[a-z]", re.IGNORECASE)


def expanded(path, skip):
    """Element lines of a deck after its title, with its includes typed in, less the files in
    skip, until its control section."""
    lines = []
    text = (ROOT / path).read_text().splitlines()
    if path.endswith(".sp"):
        text = text[1:]
    for line in text:
        if line.lower().startswith(".control"):
            break
        if line.lower().startswith(".include"):
            name = line.split()[1]
            if name not in skip:
                lines += expanded(name, skip)
        elif DEVICE_LINE.match(line) or line.startswith("+"):
            lines.append(line)
    return lines


def test_agree_deck_holds_the_top_deck_instances_in_order():
    stimuli = {"benches/top_stimulus.inc", "benches/agree_stimulus.inc"}
    top = expanded("benches/top.sp", stimuli)
    agreement = expanded("benches/agree.sp", stimuli)
    assert any(line.startswith("xdut ") for line in top)
    assert any(line.startswith("xarray ") for line in top)
    assert top == agreement


@pytest.mark.parametrize("path", ["benches/top_stimulus.inc", "benches/agree_stimulus.inc"])
def test_stimulus_draws_no_mismatch(path):
    # ngspice draws mismatch in netlist order, so the stimulus ahead of the circuit may hold only
    # sources and plain resistors
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith(("*", "+")) or not line.strip():
            continue
        assert line[0] in "vr", line
        if line[0] == "r":
            assert len(line.split()) == 4, line


def test_generated_agree_files_match(tmp_path):
    gen_agree.main(["gen_agree.py", str(tmp_path)])
    for name in ("agree.sp", "agree_stimulus.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def test_trigger_and_states_agree_with_the_wrapper():
    text = (ROOT / "benches" / "lc_cal_agree_cosim.sv").read_text()
    trigger = int(re.search(r"Trigger = 8'd(\d+);", text).group(1))
    states = int(re.search(r"States = (\d+);", text).group(1))
    assert (trigger, states) == (gen_agree.TRIGGER, gen_agree.STATES)
    assert (trigger, states) == (agree.TRIGGER, agree.STATES)
    assert len(agree.FORCED) == states
    assert trigger not in {code for _, code in gen_agree.TOP_CODES}


WRAPPER_BENCH = """`timescale 1ns / 1ps
module wrapper_bench;
    logic [10:0] inputs = '0;
    logic [25:0] outputs;
    lc_cal_agree_cosim dut (.inputs(inputs), .outputs(outputs));
    always #500 inputs[10] = !inputs[10];
    initial begin
        inputs[0] = 1'b1;
        #2200 inputs[9] = 1'b1;
        wait (outputs[0]);
        repeat (3) @(negedge inputs[10]);
        inputs[8:1] = 8'd90;
        @(negedge inputs[10]);
        inputs[8:1] = 8'd0;
        repeat (20) begin
            #250 $display("%b %b %b %b %b %b", outputs[25:18], outputs[17], outputs[16],
                          outputs[15:12], outputs[11:8], outputs[7:4]);
            #500 $display("high %b %b", outputs[25:18], outputs[15:12]);
            @(negedge inputs[10]);
        end
        $finish;
    end
endmodule
"""


def test_wrapper_forces_each_source_alone(tmp_path):
    (tmp_path / "bench.sv").write_text(WRAPPER_BENCH)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "lc_cal.sv"),
                    str(ROOT / "benches" / "lc_cal_agree_cosim.sv"), str(tmp_path / "bench.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                            text=True).stdout
    rows = [line.split() for line in output.splitlines() if re.fullmatch(r"[01 ]+", line)]
    assert len(rows) == 20
    found = rows[0][3:]
    assert rows[0][:3] == ["00000000", "0", "0"]
    for state in range(15):
        cell, code = state // 5, 0 if state % 5 == 0 else 1 << (state % 5 - 1)
        bits, cal, rnd, *trims = rows[1 + state]
        assert (int(bits, 2), cal, rnd) == (32 << cell, "0", "0")
        assert int(trims[cell], 2) == code
        assert [trims[k] for k in range(3) if k != cell] == [found[k] for k in range(3)
                                                            if k != cell]
    assert rows[16][:3] == ["00000000", "1", "0"]
    assert rows[17][:3] == ["00000000", "0", "1"]
    assert rows[18][3:] == found

    # while the clock is high the next code waits in the drivers' latches, and the trims hold
    highs = [line.split()[1:] for line in output.splitlines() if line.startswith("high")]
    assert highs[1] == [format(32, "08b"), "0000"]
    assert highs[2] == [format(32, "08b"), "0001"]
    assert highs[3] == [format(32, "08b"), "0010"]


def clocked_table(levels, rst_high_from, done_from, period=1e-6, points=50):
    """A table whose ROW takes level k in the cycle applied at falling edge k + 1, with the
    code on D at the rising edge before it."""
    count = len(levels)
    time = np.linspace(0, (count + 2) * period, (count + 2) * points + 1)[1:]
    phase = (time / period) % 1
    clock = np.where((phase >= 0.5), 1.2, 0.0)
    cycle = np.floor(time / period).astype(int)
    index = np.clip(cycle - 1, 0, count - 1)
    row = np.array([levels[k][1] for k in index])
    code_index = np.clip(np.floor(time / period - 0.5).astype(int), 0, count - 1)
    codes = np.array([levels[k][0] for k in code_index])
    table = {"time": time, "clk": clock, "row": row,
             "rst_n": np.where(time > rst_high_from, 1.2, 0.0),
             "cal_done": np.where(time > done_from, 1.2, 0.0)}
    for bit in range(8):
        table[f"d{bit}"] = np.where((codes >> bit) & 1, 1.2, 0.0)
    return table


def test_forced_levels_known_answer():
    ramp = [(0, 0.5), (255, 0.85)] * 3
    forced = [(agree.TRIGGER if k == 0 else 0, 0.6 + 0.001 * k) for k in range(agree.STATES)]
    table = clocked_table(ramp + forced + [(0, 0.5)], 0.2e-6, 1.1e-6)
    levels, start = agree.forced_levels(table, 1.2)
    assert levels["off"] == pytest.approx(0.6)
    assert levels["cell6_trim2"] == pytest.approx(0.6 + 0.001 * 9)
    assert levels["rounding"] == pytest.approx(0.6 + 0.001 * 17)
    assert start == pytest.approx(7e-6, abs=0.03e-6)


def test_forced_levels_without_trigger_fails():
    table = clocked_table([(0, 0.5), (255, 0.85)] * 12, 0.2e-6, 1.1e-6)
    with pytest.raises(MeasurementError, match="trigger"):
        agree.forced_levels(table, 1.2)


def test_parameters_and_draw_delta_known_answer():
    lsb = 1.4e-3
    raw = {0: 0.5, 255: 0.5 + 255 * lsb}
    raw.update({2 ** cell: 0.5 + 2 ** cell * lsb for cell in range(8)})
    forced = {"off": 0.5, "calibration": 0.5 + lsb, "rounding": 0.5 + 0.1 * lsb}
    for cell in (5, 6, 7):
        forced[f"cell{cell}_code0"] = 0.5 + (2 ** cell - 1.6) * lsb
        for bit in range(4):
            forced[f"cell{cell}_trim{bit}"] = forced[f"cell{cell}_code0"] + 0.2 * 2 ** bit * lsb
    forced["cell7_trim3"] += 0.3 * lsb
    forced["cell5_trim3"] -= 0.1 * lsb
    trimmed = dict(raw)
    trimmed[0] -= 0.4 * lsb
    raw[0] -= 0.3 * lsb
    parameters = agree.parameters_from(trimmed, forced)
    assert parameters["cell_weight_4"] == pytest.approx(16 * lsb)
    assert parameters["cell_weight_6"] == pytest.approx(62.4 * lsb)
    assert parameters["trim_step_7_3"] == pytest.approx(1.9 * lsb)
    assert parameters["vref"] == pytest.approx(0.5)
    assert agree.draw_delta(raw, parameters) == pytest.approx(0.3, abs=0.002)
