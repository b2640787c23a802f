"""Worst injection error from the waveform that inject.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, inject  # noqa: E402

if __name__ == "__main__":
    measure.post("inject_post", inject.report)
