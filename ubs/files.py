"""Floor 1: text files written whole or not at all: through a temporary name beside the file, then renamed, so a
failed run never leaves half a file nor replaces a good one."""
import os
import threading
from pathlib import Path


def write_text(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")   # one per writer
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
