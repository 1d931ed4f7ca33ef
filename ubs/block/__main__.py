"""python3 -m ubs.block [RUN_DIR]: place and route the demo block around ubs_mbedec_1 and sign it off.

Uses the library as `make lib` leaves it: lib/ (through lib/orfs.mk) and build/lib/ubs_stdcell.gds."""
import os
import sys

from ubs import cells, kit
from ubs.block import flow


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else cells.BUILD / "block" / "mbedec_demo"
    try:
        kit.root()
        result = flow.run(run_dir, num_cores=max(1, len(os.sched_getaffinity(0))))
    except (kit.NoKit, FileNotFoundError, RuntimeError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(result.summary())
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
