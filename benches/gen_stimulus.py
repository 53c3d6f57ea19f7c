import sys
from pathlib import Path

EDGE_NS = 2
# Full scale comes first, so that no carry code is read right after a full-scale step. During reset
# the comparator auto-zeroes on ROW, and its sampling capacitor slews for most of a cycle after
# such a step, which left the next code's level 0.24 LSB low.
CARRY_RAMP = [255, 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128]

# top: in reset the code passes the trim logic straight to the drivers, so once the clock runs it
# changes on a rising edge and is latched on the falling edge after it. After calibration it
# changes on a falling edge and is registered on the rising edge after it.
TOP_CODES = ([(t + 0.5, 0) for t in range(0, 10)]
             + [(10.5 + i, code) for i, code in enumerate(CARRY_RAMP)]
             + [(26.5, 0)]
             + [(85 + i, code) for i, code in enumerate(CARRY_RAMP + [255])])
TOP_RELEASE_US = 27.2
TOP_STOP_US = 103
# The clock starts two cycles before reset release, since a register whose reset has no falling
# edge stays unknown in simulation until a clock edge in reset. Until then the clock is low, the
# drivers are transparent, and each raw code reaches the switches as the pins change. A running
# clock would cost about a fifth of a run's time points there.
TOP_CLOCK_START_US = 25
# breakpoints after every clock edge and the release, 0.25 ns apart where the clock buffer and the
# driver latches flip and where the trim logic's outputs switch, and wider between
TOP_COMB_NS = [0.75, 1.0, 1.25, 1.5, 1.75, 2.25, 3.0, 3.25]

# step: codes change just after the rising edge and reach the switches on the next falling edge
STEP_CODES = [(0, 0)] + [(10.6 + i, code) for i, code in enumerate([0, 255, 127, 128, 0, 255])]
STEP_STOP_US = 17
# breakpoints from 0.25 to 4 ns after every code edge, since the code buffers switch within the
# first nanosecond of it
STEP_COMB_NS = [0.25 * corner for corner in range(1, 17)]

# driver: 1 ns clock edges through the 127 to 128 carry and back
DRIVER_STOP_US = 14

# comparator: trial clocks in the deck's own parameters, so that alterparam moves them
COMPARATOR_TRAINS = [
    ("vaztrial", "az_trial", "0", "{vdd}", "start + 2n", "2n", "2n", "azwidth - 2n", "cycle"),
    ("vstrobe", "strobe_trial", "0", "{vdd}", "start + azwidth + 1u + 1n", "2n", "2n", "1u - 2n",
     "cycle"),
    ("vaphase", "aphase", "0", "1", "start + 0.5u + (1 - first)*3u", "5n", "5n", "azwidth - 5n",
     "period"),
    ("vlow", "low", "0", "1", "start + 0.5u - first*1u", "5n", "5n", "1u - 5n", "period"),
    ("vwindow", "window", "0", "1", "start + period + 10n", "10n", "10n", "80n", "period"),
]
COMPARATOR_PULSES = 24

# breakpoints through each strobe's decision, from the middle of its ramp on for 5 ns, since a
# latch that decides a near-zero input can flip 3 ns after its strobe
COMB_START = "start + azwidth + 1u + 1.3n"
COMB_SPACING_PS = 25
COMB_CORNERS = 200


def wrap(points):
    pairs = [f"{time} {value}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def pwl(changes, level):
    points = [(0.0, level(changes[0][1]))]
    for time_us, value in changes[1:]:
        if level(value) == points[-1][1]:
            continue
        start = time_us * 1e-6
        points.append((start, points[-1][1]))
        points.append((start + EDGE_NS * 1e-9, level(value)))
    return wrap([(f"{time:.9g}", value) for time, value in points])


# Pulse trains are typed out as PWL sources, never as pulse sources. ngspice finds a pulse's
# place in its period with floor() of a quotient, which at some edges falls one period short, so
# the source never posts the end of that ramp as a breakpoint. The first step after the edge then
# spans the whole ramp and the latches diverge. A PWL posts each corner at its own time.
def pulse_train(name, node, low, high, delay, rise, fall, width, period, count):
    corners = []
    for k in range(count):
        corners += [(f"{delay} + {k}*({period})", low),
                    (f"{delay} + {k}*({period}) + {rise}", high),
                    (f"{delay} + {k}*({period}) + {rise} + {width}", high),
                    (f"{delay} + {k}*({period}) + {rise} + {width} + {fall}", low)]
    points = [("0", low)] + [("{" + time + "}", value) for time, value in corners]
    return f"{name} {node} 0 pwl({wrap(points)})"


# A latch that resolves a small input regenerates within a few tens of picoseconds, and a step
# that spans the whole flip sends the kit's MOS models, which limit no voltage between Newton
# iterations, to NaN. A source on its own node posts corners every 25 ps there, which no step
# can cross.
def comb_source(name, node, start, period, count):
    points = [("0", "0")]
    for k in range(count):
        for corner in range(COMB_CORNERS):
            level = "1m" if corner % 2 else "0"
            points.append((f"{{{start} + {k}*({period}) + {corner * COMB_SPACING_PS}p}}", level))
    return f"{name} {node} 0 pwl({wrap(points)})"


# The clock buffer and the switch drivers' latches flip within a clock edge. ngspice's first step
# after the edge's breakpoint is a tenth of the ramp and doubles from there, so a step of 0.4 ns
# or more can span the flip, and the run stops as at a strobe. A corner every 0.25 ns keeps
# every step there short. Each corner also cuts the next step to a tenth of the last, so the comb
# covers only the part of the edge where the drivers switch.
def edge_comb(name, node, edges_us, corners_ns=TOP_COMB_NS):
    points = [(0.0, "0")]
    for edge in edges_us:
        for corner, offset in enumerate(corners_ns):
            time = edge * 1e-6 + offset * 1e-9
            points.append((time, "1m" if corner % 2 else "0"))
    return f"{name} {node} 0 pwl({wrap([(f'{time:.12g}', value) for time, value in points])})"


def clock_source(name, node, edge_ns, stop_us, start_us=0):
    points = [(0.0, "0")]
    for cycle in range(int(start_us), int(stop_us)):
        start = (cycle + 0.5) * 1e-6
        points += [(start, "0"), (start + edge_ns * 1e-9, "{vdd}"),
                   (start + 0.5e-6, "{vdd}"), (start + 0.5e-6 + edge_ns * 1e-9, "0")]
    return f"{name} {node} 0 pwl({wrap([(f'{time:.9g}', value) for time, value in points])})"


def bit_sources(codes, node):
    lines = []
    for bit in range(8):
        changes = [(time, (code >> bit) & 1) for time, code in codes]
        levels = pwl(changes, lambda value: "{vdd}" if value else "0")
        lines.append(f"v{node}{bit} {node}{bit}_source 0 pwl({levels})")
    return lines


def channel_stimulus(header, codes, stop_us):
    """Clock, codes, reset release and breakpoints of a deck of the whole channel."""
    cycles = range(TOP_CLOCK_START_US, stop_us)
    lines = [header, clock_source("vclk", "clk_source", EDGE_NS, stop_us, TOP_CLOCK_START_US)]
    lines += bit_sources(codes, "d")
    lines.append(f"vrst_n rst_n_source 0 pwl(0 0 {TOP_RELEASE_US}u 0 "
                 f"{TOP_RELEASE_US * 1e-6 + EDGE_NS * 1e-9:.9g} {{vdd}})")
    transparent = [time for (time, code), (_, before) in zip(codes[1:], codes)
                   if time < TOP_CLOCK_START_US + 0.5 and code != before]
    edges = sorted([cycle + 0.5 for cycle in cycles] + [cycle + 1.0 for cycle in cycles]
                   + [TOP_RELEASE_US] + transparent)
    lines.append(edge_comb("vcomb", "comb", [edge for edge in edges if edge < stop_us]))
    lines.append("rcomb comb 0 1meg")
    return "\n".join(lines) + "\n"


def main(folder):
    header = "* generated by benches/gen_stimulus.py, do not edit"
    Path(folder, "top_stimulus.inc").write_text(channel_stimulus(header, TOP_CODES, TOP_STOP_US))
    step = [header, clock_source("vclk", "clk_source", EDGE_NS, STEP_STOP_US)]
    step += bit_sources(STEP_CODES, "d")
    step.append(edge_comb("vcomb", "comb", [time for time, _ in STEP_CODES[1:]], STEP_COMB_NS))
    step.append("rcomb comb 0 1meg")
    Path(folder, "step_stimulus.inc").write_text("\n".join(step) + "\n")
    driver = [header, clock_source("vclock", "clock_source", 1, DRIVER_STOP_US)]
    Path(folder, "driver_stimulus.inc").write_text("\n".join(driver) + "\n")
    comparator = [header] + [pulse_train(*train, COMPARATOR_PULSES) for train in COMPARATOR_TRAINS]
    comparator.append(comb_source("vcomb", "comb", COMB_START, "cycle", COMPARATOR_PULSES))
    comparator.append("rcomb comb 0 1meg")
    Path(folder, "comp_stimulus.inc").write_text("\n".join(comparator) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
