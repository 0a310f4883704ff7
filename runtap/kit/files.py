import os
from pathlib import Path


def replace(partial, path):
    """rename a finished temporary file over its target; a target that already holds the same bytes is left
    untouched, so that make sees it unchanged"""
    partial, path = Path(partial), Path(path)
    if path.is_file() and path.read_bytes() == partial.read_bytes():
        partial.unlink()
        return False
    os.replace(partial, path)
    return True


def partial_path(path):
    path = Path(path)
    return path.with_name(f".{path.name}.partial")


def write_text(path, text):
    partial = partial_path(path)
    partial.write_text(text)
    return replace(partial, path)
