import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_record(path, columns):
    names = list(columns)
    length = len(columns[names[0]])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in range(length):
            handle.write(" " + " ".join(f"{columns[name][row]:.12e}" for name in names) + "\n")
    return str(path)
