import json
import os
import re
from json.decoder import scanstring

from jiffywire.text_file import read_text

_SPACE = re.compile(r"[ \t\n\r]*")


class _Repeated(Exception):
    def __init__(self, key, name):
        super().__init__(key)
        self.key, self.name = key, name


class _Found(Exception):
    def __init__(self, index, start):
        super().__init__(index)
        self.index, self.start = index, start


def _pairs(pairs):
    # json.loads keeps the last of two equal keys without a word, so
    # every object is built here and a repeated key stops the read
    result = {}
    for key, value in pairs:
        if key in result:
            name = result.get("name")
            raise _Repeated(key, name if isinstance(name, str) else None)
        result[key] = value
    return result


def _skip(text, index):
    return _SPACE.match(text, index).end()


def _walk(text, index, decoder):
    """End of the JSON value at `index`; raises _Found at the first key
    that an object repeats, in the order of the text."""
    index = _skip(text, index)
    opening = text[index:index + 1]
    if opening not in ("{", "["):
        return decoder.raw_decode(text, index)[1]
    start = index
    closing = "}" if opening == "{" else "]"
    keys = set()
    index = _skip(text, index + 1)
    if text.startswith(closing, index):
        return index + 1
    while True:
        if opening == "{":
            key, after = scanstring(text, index + 1)
            if key in keys:
                raise _Found(index, start)
            keys.add(key)
            index = _skip(text, after) + 1
        index = _skip(text, _walk(text, index, decoder))
        if text.startswith(closing, index):
            return index + 1
        index = _skip(text, index + 1)


def _where(text):
    """(line, column, key, object name) of the first repeated key, or None
    where the text can't be walked."""
    decoder = json.JSONDecoder()
    try:
        _walk(text, 0, decoder)
    except _Found as found:
        key = scanstring(text, found.index + 1)[0]
        pairs = json.JSONDecoder(object_pairs_hook=list).raw_decode(text, found.start)[0]
        names = [value for name, value in pairs if name == "name"]
        line = text.count("\n", 0, found.index) + 1
        column = found.index - text.rfind("\n", 0, found.index)
        return line, column, key, names[0] if names and isinstance(names[0], str) else None
    except (ValueError, IndexError, RecursionError):
        return None
    return None


def loads(text, source, error):
    """The JSON value of `text`; invalid JSON or a key given twice in an
    object raises `error` with one line that names `source`."""
    try:
        return json.loads(text, object_pairs_hook=_pairs)
    except json.JSONDecodeError as failure:
        raise error(f"{source}: invalid JSON at line {failure.lineno} column {failure.colno}: "
                    f"{failure.msg}") from None
    except _Repeated as repeated:
        where = _where(text)
        if where is None:
            at, key, name = "", repeated.key, repeated.name
        else:
            line, column, key, name = where
            at = f" at line {line} column {column}"
        record = f" in the object named {name!r}" if name is not None else ""
        raise error(f"{source}: key {key!r} given twice{at}{record}") from None


def read_json(path, error):
    """The JSON value of a file as `loads` reads it; a file that can't be
    read or is not UTF-8 raises `error` too."""
    return loads(read_text(path, error), os.fspath(path) or "''", error)
