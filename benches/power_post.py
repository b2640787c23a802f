"""Quiescent power from the supply waveforms that power.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, power  # noqa: E402

if __name__ == "__main__":
    measure.post("power_post", power.report)
