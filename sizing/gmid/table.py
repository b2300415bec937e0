import csv
import math
import pathlib

COLUMNS = ("kit", "device", "l_um", "w_um", "corner", "temp", "vds", "vgs",
           "id", "gm", "gds", "cgg", "gm_id", "id_w", "gm_gds", "ft")
TEXT = ("kit", "device", "corner")


# Comment lines at the top are skipped. Rows come back as dicts keyed by the
# header. The text columns stay strings, every other column of COLUMNS is a
# finite float, and a column we do not know is kept as it stands.
def read_table(path):
    path = pathlib.Path(path)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ValueError(f"{path}: cannot open the table ({error.strerror})") from None

    with handle:
        lines = list(handle)
        comments = 0
        while comments < len(lines) and lines[comments].startswith("#"):
            comments += 1
        reader = csv.reader(lines[comments:])
        header = next(reader, None)
        if not header:
            raise ValueError(f"{path}:{comments + 1}: no header line")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise ValueError(f"{path}:{comments + 1}: header lacks the column(s) {', '.join(missing)}")

        rows = []
        for fields in reader:
            line = reader.line_num + comments
            if len(fields) != len(header):
                raise ValueError(f"{path}:{line}: {len(fields)} fields where the header has {len(header)}")
            row = {}
            for name, text in zip(header, fields):
                if name in TEXT:
                    if not text.strip():
                        raise ValueError(f"{path}:{line}: {name} is empty")
                    row[name] = text
                elif name in COLUMNS:
                    try:
                        value = float(text)
                    except ValueError:
                        raise ValueError(f"{path}:{line}: {name} = {text!r} is not a number") from None
                    if not math.isfinite(value):
                        raise ValueError(f"{path}:{line}: {name} = {text!r} is not finite")
                    row[name] = value
                else:
                    row[name] = text
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}:{comments + 2}: the table has a header and no rows")
    return rows
