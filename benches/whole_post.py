"""Injection error and exit step of the whole bench from the files that its deck writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import whole  # noqa: E402

VECTORS = "whole_vectors.txt"
SCHEDULE = "whole_schedule.txt"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise whole.WholeError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    schedule = whole.read_schedule(folder / SCHEDULE)
    vectors = whole.read_vectors(folder / VECTORS)
    reads = whole.read_codes(vectors, schedule)
    worst = whole.worst_code(reads)
    exit_read = whole.read_exit(vectors)

    for read in reads:
        print(f"code {read.code}: inject {read.inject_step * 1e3:.2f} mV, sensor {read.sensor_step * 1e3:.2f} mV, "
              f"error {read.error_pct:.3f} %")
    print(f"exit: OUT at {exit_read.baseline * 1e3:.2f} mV before start and {exit_read.after * 1e3:.2f} mV "
          f"{whole.EXIT_DELAY * 1e6:g} us after done at {exit_read.done_time * 1e6:.2f} us")
    print(f"error_pct = {abs(worst.error_pct):.6g}")
    print(f"exit_step_mv = {abs(exit_read.step) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except whole.WholeError as error:
        print(f"whole_post: no figure: {error}", file=sys.stderr)
        sys.exit(1)
