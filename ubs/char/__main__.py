"""python3 -m ubs.char NETLIST CORNER [--cell NAME] [--run-dir DIR]: characterize and print a summary."""
import argparse

from ubs import cells
from ubs.char import facts
from ubs.char.characterize import characterize


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("corner")
    ap.add_argument("--cell", default="ubs_mbedec_1")
    ap.add_argument("--run-dir", default="build/runs/char")
    a = ap.parse_args()
    spec = facts(cells.load(a.cell))
    r = characterize(a.netlist, a.corner, a.run_dir, a.cell, spec["outputs"], spec["inputs"], spec["pass_inputs"])
    print(f"{a.cell} {a.corner}: {r['runtime_s']:.1f} s, max pin slew error {100 * r['max_pin_slew_error']:.2f} %")
    i, j = r["reference_index"]
    for out, by_pin in r["arcs"].items():
        for pin, arc in by_pin.items():
            print(f"  {pin} -> {out}: {arc['timing_sense']} rise {arc['cell_rise'][i][j]:.4f} "
                  f"fall {arc['cell_fall'][i][j]:.4f} ns cap {r['pins'][pin]['capacitance'] * 1e3:.3f} fF")
            for when, w in arc.get("when", {}).items():
                print(f"    when {when}: {w['timing_sense']} rise {w['cell_rise'][i][j]:.4f} fall {w['cell_fall'][i][j]:.4f}")


if __name__ == "__main__":
    main()
