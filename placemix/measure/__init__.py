import math


def read_text(path, error):
    """The text of a file; error is raised for a missing or unreadable one."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path} is missing") from None
    except OSError as problem:
        raise error(f"{path} cannot be read: {problem}") from None


def read_rows(path, error):
    """Numbered, split, non-blank lines of a text file; error is raised for a missing or empty one."""
    text = read_text(path, error)
    rows = [(index, line.split()) for index, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise error(f"{path} is empty")
    return rows


def finite(text, where, error):
    """A finite float from text; error names where it was read otherwise."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not a finite number")
    return value
