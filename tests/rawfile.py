# ----------------------------------------------------------------------------
# rawfile.py -- writes small ngspice raw files for the tests
# ----------------------------------------------------------------------------

import numpy as np


def write(path, vectors, binary=True):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            for point, row in enumerate(table):
                lines.append(f" {point}\t" + "\n\t".join(f"{value:.17g}" for value in row))
            handle.write(("\n".join(lines) + "\n").encode())
