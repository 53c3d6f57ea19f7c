import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_drift import PAIRS, configurations, partner, schedule, waveform  # noqa: E402

TABLE = "weights.txt"

# SUM and DUMP are held by sources as in the drift deck, because with the TIA in the loop the
# sweep fell back to gmin and source stepping at every point at ff and 70 C. The step deck gives
# the TIA's transresistance that turns these currents into ROW rises.
FIXED_PART = """
* supply and reference
vdda vdda 0 {vdd}
iref_in pref 0 1u
xref_diode pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1

* bias with the OTA and comparator bias inputs as its loads, comparator idle
xbias vdda 0 iref 0 vbn vcas ib_tia ib_dump ib_comp lc_bias
xtia_load ib_tia ib_tia vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xdump_load ib_dump ib_dump vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xcomp_load ib_comp ib_comp vdda vdda sg13_lv_pmos w=2u l=4u ng=1

* SUM and DUMP held at VREF through small resistors, as the TIA and the DUMP follower hold them
vsum_source sum_source 0 0.5
xsum_r sum_source sum 0 rppd w=1u l=1u b=0
vdump_source dump_source 0 0.5
xdump_r dump_source dump 0 rppd w=1u l=1u b=0

xarray 0 vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 qcal qbcal qrnd qbrnd
+ t50 tb50 t51 tb51 t52 tb52 t53 tb53
+ t60 tb60 t61 tb61 t62 tb62 t63 tb63
+ t70 tb70 t71 tb71 t72 tb72 t73 tb73
+ lc_array
"""


def deck():
    points, measured = schedule(configurations())
    count = len(points)
    lines = ["model weights, SUM current at DC with each source of the array on alone, generated "
             "by benches/gen_model.py", FIXED_PART]
    lines += ["* configuration selector, swept at DC",
              "vsel sel 0 0", "",
              "* switch gates",
              "* Each gate follows the selector through ramps of a few points, rising gates before",
              "* falling ones, because a pair flipped in one point sends the iterates of the kit's",
              "* PSP models off and ngspice back to gmin stepping."]
    for pair in PAIRS:
        for gate in (pair, partner(pair)):
            lines.append(f"b{gate} {gate} 0 v = {{vdd}} * pwl(v(sel), {waveform(points, gate)})")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12",
              f"dc vsel 0 {count - 1} 1",
              "let level = -i(vsum_source)",
              "let found = length(level)",
              f"if found ne {count}",
              f"  echo \"model weights: the sweep stopped after $&found of {count} points\"",
              "  quit 1",
              "end",
              f"shell rm -f {TABLE}"]
    for name, index in measured:
        lines += [f"let value = level[{index}]",
                  f"echo -n \"{name} \" >> {TABLE}",
                  f"print value >> {TABLE}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).parent
    (folder / "model_weights.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
