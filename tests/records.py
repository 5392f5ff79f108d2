import numpy as np


def write_record(path, names, time, columns, digits=12):
    """Write a wrdata-style table: a header of vector names, then one row a time point."""
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in np.column_stack([time] + list(columns)):
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result
