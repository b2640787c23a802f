"""Settling time from the waveforms that startup.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, startup  # noqa: E402

if __name__ == "__main__":
    measure.post("startup_post", startup.report)
