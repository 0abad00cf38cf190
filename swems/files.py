"""Result files that two swems commands may write at once."""

import contextlib
import fcntl
import os
import tempfile
from pathlib import Path


def write_atomic(path, text):
    """Writes text to a temporary file in the same folder and renames it over path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, spare = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as file:
            file.write(text)
        # mkstemp makes the file private; a result file takes the usual mode
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(spare, 0o666 & ~umask)
        os.replace(spare, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(spare)
        raise


@contextlib.contextmanager
def locked(path):
    """Holds an exclusive lock on PATH.lock, for a read, change and write of path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
