# ----------------------------------------------------------------------------
# make_cases.py -- writes the broken raw files of the reader tests
# ----------------------------------------------------------------------------
# Run from this folder: python3 make_cases.py

import numpy as np

HEADER = (
    "Title: broken test case written by tests/cases/make_cases.py\n"
    "Date: none\n"
    "Plotname: Transient Analysis\n"
    "Flags: real\n"
    "No. Variables: 2\n"
    "No. Points: 4\n"
    "Variables:\n"
    "\t0\ttime\ttime\n"
    "\t1\tv(a)\tvoltage\n"
    "Binary:\n"
)
DATA = np.arange(8, dtype="<f8").tobytes()

with open("garbled_header.raw", "wb") as handle:
    handle.write(HEADER.replace("\t1\tv(a)\tvoltage", "v(a) voltage").encode() + DATA)

with open("truncated.raw", "wb") as handle:
    handle.write(HEADER.encode() + DATA[:40])

with open("no_data.raw", "wb") as handle:
    handle.write(HEADER.replace("Binary:\n", "").encode())
