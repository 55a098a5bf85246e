import os


def read_text(path, error, missing=None):
    """The UTF-8 text of a file. A file that can't be read or is not UTF-8
    raises `error` with one line that names the path as given (the empty
    one as ''), and the line of a bad byte; `missing`, where given, is the
    message of a file that does not exist."""
    source = os.fspath(path) or "''"
    try:
        with open(os.fspath(path), "rb") as stream:
            data = stream.read()
    except FileNotFoundError as failure:
        raise error(f"{source}: {missing}" if missing else
                    f"{source}: cannot read: {failure.strerror}") from None
    except OSError as failure:
        raise error(f"{source}: cannot read: {failure.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as failure:
        line = data.count(b"\n", 0, failure.start) + 1
        raise error(f"{source}:{line}: not UTF-8 text") from None
