"""Names Mf's current vectors for pulse.sp, from the netlist of the run: OUTPUT NETLIST..."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kahu import pulse  # noqa: E402

if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: pulse_feedback.py OUTPUT NETLIST...", file=sys.stderr)
        sys.exit(2)
    try:
        into, out_of = pulse.feedback_script(sys.argv[1], sys.argv[2:])
    except pulse.MeasureError as error:
        print(f"pulse_feedback: Mf's current not found: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"Mf current: {len(into)} MOS with the source on IN, {len(out_of)} with the drain on IN")
