import tomllib
from pathlib import Path


class BaytilerError(Exception):
    """An input that baytiler refuses, with the field that is wrong."""

    def __init__(self, source, field, message):
        self.source = source
        self.field = field
        super().__init__(f"{source}: {field}: {message}")


def read_toml(path):
    """A description file as a table, refused with the file's name when it is missing or garbled."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BaytilerError(path.name, "file", "not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BaytilerError(path.name, "toml", f"not readable as TOML ({error})") from None
