import os
import tempfile
from pathlib import Path


class OutputError(Exception):
    pass


def prepare(path):
    """Makes the folder of an output path and returns a temporary path beside it."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
        os.close(handle)
        os.chmod(temporary, 0o644)
    except OSError as error:
        raise OutputError(f"cannot write {path}: {error.strerror or error}") from error
    return Path(temporary)


def commit(pairs):
    """Renames every (temporary, final) pair, once all of them are written and every final path can take a file."""
    for _, final in pairs:
        if Path(final).is_dir():
            raise OutputError(f"cannot write {final}: it is a folder")
    for temporary, final in pairs:
        os.replace(temporary, final)


def discard(paths):
    for path in paths:
        try:
            Path(path).unlink()
        except FileNotFoundError:
            pass


def write_texts(texts):
    """Writes every {path: text} under a temporary name and renames them all once each is written. On a failure
    none of the paths is touched and the error is raised again."""
    written = []
    try:
        for path, text in texts.items():
            written.append((prepare(path), path))
            written[-1][0].write_text(text)
        commit(written)
    except (OutputError, OSError):
        discard(temporary for temporary, _ in written)
        raise
