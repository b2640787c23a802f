"""Largest VDD-to-OUT gain from the transfer that supply.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import measure, supply  # noqa: E402

if __name__ == "__main__":
    measure.post("supply_post", supply.report)
