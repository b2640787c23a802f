"""Isat from the waveform and the current of Mf that decay.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, pulse  # noqa: E402

if __name__ == "__main__":
    measure.post("decay_post", pulse.decay_report)
