Made-up netlists for `tests/test_gate_resistance.py`, in the form that Magic's
resistance extraction gives: a net's port is named after it and its pieces
NET__something. Each file's first lines give the answers that the tests expect.
