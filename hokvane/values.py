# ------------------------------------------------------------------------------
# values.py    reader of 'name = number' files
# ------------------------------------------------------------------------------

import re
from pathlib import Path

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_values(path, keys, error, absent="missing"):
    """Lines of 'name = number', all of the keys present; error is raised otherwise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {absent}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        if not equals or not name.strip() or not NUMBER.match(text.strip()):
            raise error(f"{path}:{number}: expected 'name = number', got {line.strip()!r}")
        values[name.strip()] = float(text)
    missing = [key for key in keys if key not in values]
    if missing:
        raise error(f"{path}: no value for {', '.join(missing)}")
    return values
