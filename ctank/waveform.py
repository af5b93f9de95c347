from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self._columns = {name: data[:, index] for index, name in enumerate(self.names)}

    def __contains__(self, name):
        return name in self._columns

    def __getitem__(self, name):
        if name not in self._columns:
            raise WaveformError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})"
            )
        return self._columns[name]

    @property
    def time(self):
        return self["time"]

    def require(self, *names):
        missing = [name for name in names if name not in self._columns]
        if missing:
            raise WaveformError(
                f"{self.path}: missing column(s) {', '.join(missing)}"
                f" (columns: {' '.join(self.names)})"
            )


def read_wrdata(path, columns=(), scale="time"):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # header
    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise WaveformError(f"{path}: empty file")
    names = lines[header_index].split()
    if names[0] != scale:
        raise WaveformError(
            f"{path}: first column is {names[0]!r}, expected {scale!r}"
            " (write with wr_singlescale and wr_vecnames)"
        )
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in header {' '.join(names)}")

    # rows
    width = len(names)
    rows = []
    for number, line in enumerate(lines[header_index + 1:], start=header_index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {width}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")
    data = np.array(rows, dtype=float)

    # values
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(
            f"{path}: {data[row, column]} in column {names[column]!r}, data row {row + 1}"
        )
    if len(data) < 2:
        raise WaveformError(f"{path}: a single {scale} point")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0))
        raise WaveformError(
            f"{path}: {scale} does not increase after data row {row + 1}"
            f" ({data[row, 0]:.9g} to {data[row + 1, 0]:.9g})"
        )

    waveform = Waveform(path, names, data)
    waveform.require(*columns)
    return waveform
