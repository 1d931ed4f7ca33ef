"""Floor 1: text files written whole or not at all: through a temporary name beside the file, then renamed, so a
failed run never leaves half a file nor replaces a good one."""
import os
from pathlib import Path


def write_text(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
