import numpy as np


def write_raw(path, vectors, plotname="Transient Analysis", binary=False):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        "Title: test",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        body = table.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        records = []
        for index, row in enumerate(table):
            values = [f"\t{value:.15e}\n" for value in row]
            values[0] = f" {index}" + values[0]
            records.append("".join(values) + "\n")
        body = "".join(records).encode()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode() + body)

