"""Nonlinearity from the six waveforms that linearity.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, pulse  # noqa: E402

if __name__ == "__main__":
    measure.post("linearity_post", pulse.linearity_report)
