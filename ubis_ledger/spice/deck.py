import re
from pathlib import Path

DECK_DIR = Path(__file__).resolve().parents[2] / "decks"
FIELD = re.compile(r"\{([^{}\n]*)\}")
NAME = re.compile(r"[a-z_][a-z0-9_]*$")


class DeckError(Exception):
    pass


def render(template, fields, source="deck"):
    """Fill the {name} fields of a deck template; any other brace is an error."""
    out = []
    for number, line in enumerate(template.splitlines(), start=1):
        def fill(match):
            name = match.group(1)
            if not NAME.match(name):
                raise DeckError(f"{source}:{number}: garbled field {{{name}}} in {line.strip()!r}")
            if name not in fields:
                raise DeckError(f"{source}:{number}: field {{{name}}} has no value")
            return str(fields[name])
        filled = FIELD.sub(fill, line)
        stray = FIELD.sub("", line)
        if "{" in stray or "}" in stray:
            raise DeckError(f"{source}:{number}: unmatched brace in {line.strip()!r}")
        out.append(filled)
    return "\n".join(out) + "\n"


def load(name):
    path = DECK_DIR / name
    if not path.exists():
        raise DeckError(f"deck template {path} is missing")
    return path.read_text(), name


def render_deck(name, fields):
    template, source = load(name)
    return render(template, fields, source)


def fields_in(name):
    template, _ = load(name)
    return sorted(set(FIELD.findall(template)))


def pwl_pairs(xs, ys, per_line=4):
    """Pairs for a pwl() argument list, broken into continuation lines."""
    items = [f"{x:.9g}, {y:.9g}" for x, y in zip(xs, ys)]
    lines = []
    for start in range(0, len(items), per_line):
        lines.append(", ".join(items[start:start + per_line]))
    return (",\n+ ").join(lines)


def source_pwl(times, values, digits=9):
    """A pwl() of time and value pairs for an independent source, in continuation lines."""
    pairs = [f"{t:.{digits}g} {v:.{digits}g}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"
