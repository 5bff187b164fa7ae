"""Vectors of ngspice ASCII raw files."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ngspice ASCII raw file by name, complex where the file is."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RawError(f"can't read {path}: {error.strerror}")

    # header
    header = {}
    names = []
    row = 0
    try:
        while row < len(lines):
            line = lines[row]
            row += 1
            if line.startswith("Variables:"):
                count = int(header.get("No. Variables", 0))
                names = [lines[row + index].split()[1] for index in range(count)]
                row += count
            elif line.startswith("Values:"):
                break
            elif ":" in line:
                key, value = line.split(":", 1)
                header[key.strip()] = value.strip()
        else:
            raise RawError(f"{path} has no Values section, so it is not an ASCII raw file")
        points = int(header.get("No. Points", 0))
    except (IndexError, ValueError):
        raise RawError(f"{path} has a broken header near line {row}")

    if not names:
        raise RawError(f"{path} lists no variables")
    is_complex = "complex" in header.get("Flags", "")

    # values, each point an index and then one value per variable, spread over lines
    tokens = " ".join(lines[row:]).split()
    width = len(names) + 1
    if points == 0 or len(tokens) != points * width:
        raise RawError(f"{path} holds {len(tokens)} values for {points} points of {len(names)} vectors")

    table = np.array(tokens[: points * width]).reshape(points, width)[:, 1:]
    vectors = {}
    try:
        for column, name in enumerate(names):
            if is_complex:
                pairs = (token.split(",") for token in table[:, column])
                values = np.array([complex(float(real), float(imag)) for real, imag in pairs])
            else:
                values = table[:, column].astype(float)
            vectors[name.lower()] = values
    except ValueError as error:
        raise RawError(f"{path} holds a value that is not a number ({error})")
    return vectors
