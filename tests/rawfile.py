"""Writes raw files in ngspice's layout, for the reader's tests."""

import numpy as np


def header(title, plotname, names, kinds, points, ascii_format=False):
    lines = [
        f"Title: {title}",
        "Date: synthetic",
        "Command: tests/rawfile.py",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:" if ascii_format else "Binary:")
    return ("\n".join(lines) + "\n").encode("ascii")


def write(path, columns, plotname="DC transfer characteristic", kinds=None, ascii_format=False,
          declared_points=None):
    names = list(columns)
    kinds = kinds or ["current"] + ["voltage"] * (len(names) - 1)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    points = len(values) if declared_points is None else declared_points
    blob = header("synthetic case", plotname, names, kinds, points, ascii_format)
    if ascii_format:
        body = []
        for index, row in enumerate(values):
            body.append(f"{index}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
            body.append("")
        blob += ("\n".join(body) + "\n").encode("ascii")
    else:
        blob += values.astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(blob)
    return len(blob)
