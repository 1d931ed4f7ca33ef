"""python3 -m ubs.block [RUN_DIR]: place and route the demo block around ubs_mbedec_1 and sign it off.

Uses the library as `make lib` leaves it: lib/ (through lib/orfs.mk) and build/lib/ubs_stdcell.gds. Writes
reports/block.yaml, the evidence of the release manifest's block check (spec/release.yaml)."""
import os
import sys

import yaml

from ubs import cells, files, kit, release
from ubs.block import flow

REPORT = cells.ROOT / "reports" / "block.yaml"


def write_report(result, path=REPORT):
    data = flow.evidence(result, release.load()["checks"]["block_every_row_cell"]["row_cells"])
    files.write_text(path, "# written by `make block` (ubs/block); tests/test_block.py checks it against its own run\n"
                     + yaml.safe_dump(data, sort_keys=True))
    return data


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
    if result.ok:
        write_report(result)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
