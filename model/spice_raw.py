import numpy as np

from model.waveform import WaveformError


def read_ascii_raw(path):
    """Vectors of the first plot in an ngspice ASCII raw file, by name; complex values keep their real part."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None

    def field(name):
        for number, line in enumerate(text):
            if line.startswith(name + ":"):
                return number, line.split(":", 1)[1].strip()
        raise WaveformError(f"{path}: no '{name}' line, not an ASCII raw file")

    _, flags = field("Flags")
    _, count = field("No. Variables")
    _, points = field("No. Points")
    try:
        count, points = int(count), int(points)
    except ValueError:
        raise WaveformError(f"{path}: garbled header") from None
    start, _ = field("Variables")
    names = []
    for line in text[start + 1:start + 1 + count]:
        parts = line.split("\t")
        parts = [part for part in parts if part != ""]
        if len(parts) < 3:
            raise WaveformError(f"{path}: garbled variable line '{line}'")
        names.append(parts[1])
    values_at, _ = field("Values")
    numbers = []
    for line in text[values_at + 1:]:
        for token in line.split():
            numbers.append(token.split(",")[0])
    try:
        table = np.array(numbers, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    # each point starts with its index
    if table.size != points * (count + 1):
        raise WaveformError(f"{path}: {table.size} values, expected {points * (count + 1)}")
    table = table.reshape(points, count + 1)[:, 1:]
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, []).append(table[:, k])
    return vectors
