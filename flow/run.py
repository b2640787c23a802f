#!/usr/bin/env python3
# kahu_seq through the stock OpenROAD flow, with its violations and slack as figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu.flow import main  # noqa: E402

sys.exit(main())
