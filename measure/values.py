# Reader of name = value lines

import math
import re

LOOSE = re.compile(r"\s*(\w+)\s*=\s*(\S.*?)\s*")
STRICT = re.compile(r"(\w+) = (\S+)")
REPEATS = ("error", "same", "last")

WORDING = {
    "unparsed": "unparsed line in {source}: {line!r}",
    "unknown": "unexpected {name} in {source}: {line!r}",
    "repeated": "{name} is given more than once in {source}: {values}",
    "number": "{name} is not a number in {source}: {line!r}",
    "finite": "{name} is not finite in {source}: {line!r}",
    "missing": "{source} has no {names}",
}


class ValuesError(ValueError):
    """A name = value text with a missing, repeated, unexpected or garbled line"""


def read_values(text, names, convert=float, strict=False, repeats="error", fold_case=False,
                source="the input", wording=None, error=ValuesError):
    """Return the value of every name in names, each of which must be given.

    A strict reader takes exactly `name = value` on every non-blank line and refuses
    any other name. A loose one allows any spacing around `=`, takes the rest of the
    line as the value, and skips other lines and names. repeats is "error", "same"
    (a repeat must give the same text) or "last" (the last line counts). convert
    turns the value's text into a value and raises ValueError when it cannot.
    Messages come from WORDING, overridden by wording, and are raised as error.
    """
    if repeats not in REPEATS:
        raise ValueError(f"repeats must be one of {', '.join(REPEATS)}, not {repeats!r}")
    messages = {**WORDING, **(wording or {})}

    def failure(kind, **fields):
        return error(messages[kind].format(source=source, **fields))

    wanted = set(names)
    texts, values = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue

        # split the line, or refuse it
        match = (STRICT if strict else LOOSE).fullmatch(line)
        if not match:
            if strict:
                raise failure("unparsed", line=line)
            continue
        name, value_text = match.groups()
        if fold_case:
            name = name.lower()
        if name not in wanted:
            if strict:
                raise failure("unknown", name=name, line=line)
            continue

        # check a repeat against the first
        seen = texts.setdefault(name, [])
        seen.append(value_text)
        if len(seen) > 1 and repeats != "last":
            if repeats == "error" or len(set(seen)) > 1:
                raise failure("repeated", name=name, line=line, values=", ".join(seen))
            continue

        # convert the value
        try:
            value = convert(value_text)
        except ValueError:
            raise failure("number", name=name, line=line, value=value_text) from None
        if isinstance(value, float) and not math.isfinite(value):
            raise failure("finite", name=name, line=line, value=value_text)
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise failure("missing", name=missing[0], names=", ".join(missing))
    return values
