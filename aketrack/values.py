import csv
import math
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class ValuesError(RuntimeError):
    pass


# Reads signoff's spec/values.csv into one entry a line, with the value as a
# number. A missing file, other columns, a short line or a value that is no
# finite number fails.
def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
        raise ValuesError(f"{path} has columns {reader.fieldnames}, not {sorted(COLUMNS)}")
    entries = []
    for line, entry in enumerate(reader, start=2):
        if None in entry or None in entry.values():
            raise ValuesError(f"{path} line {line} does not have {len(reader.fieldnames)} fields")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ValuesError(f"{path} line {line}: '{entry['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path} line {line}: '{entry['value']}' is not a finite number")
        entries.append(dict(entry, value=value, line=line))
    return entries
