"""Phase and gain margins from the two probe runs that loop.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, loop  # noqa: E402

if __name__ == "__main__":
    measure.post("loop_post", loop.report)
