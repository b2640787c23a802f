"""Baseline shift and gain change from the two waveforms that leak.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, pulse  # noqa: E402

if __name__ == "__main__":
    measure.post("leak_post", pulse.leak_report)
