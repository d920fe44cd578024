"""Whole-file writer."""

import os
from pathlib import Path


def replace(path, text):
    """Write a text file beside its target, read it back, then rename it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    if partial.read_text() != text:
        partial.unlink()
        raise OSError(f"{path}: the written file does not read back equal")
    os.replace(partial, path)
    return path
