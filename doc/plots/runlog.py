"""Figures that a bench prints as 'name = number', read back from its log for the datasheet."""
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every figure in a log, by name. A missing log or a value that is not a number raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number ({text})") from None
    return figures


def need(figures, names, source):
    """The named figures in the order given, or an error naming those that are missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError(f"{source} lacks {', '.join(missing)}")
    return [figures[name] for name in names]
