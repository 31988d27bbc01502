"""Datasheet plots as small palette PNGs."""
import io
from pathlib import Path

from PIL import Image


def save(figure, path, dpi=100, colours=64):
    """Write a matplotlib figure as a PNG of at most the given number of colours, and say its size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colours)
    image.save(path, optimize=True)
    print(f"wrote {path}, {Path(path).stat().st_size // 1024} kB")
