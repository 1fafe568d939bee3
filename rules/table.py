import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "idle_spacer_rules.toml"


class TableError(Exception):
    pass


def read(path=TABLE):
    """The rule table as a dictionary, or TableError naming the file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: the rule table is missing")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: the rule table cannot be read ({error})")
