import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS_FILE = Path(__file__).with_name("limits.toml")
OWN = "project's own"
KEYS = ("value", "unit", "source", "reason", "reading")


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    rule: str
    name: str
    value: float
    unit: str
    source: str
    reason: str = ""
    reading: str = ""

    @property
    def own(self):
        return self.source == OWN


def read_limits(path=LIMITS_FILE):
    """The limits file as {(rule, name): Limit}. An entry without value, unit or source, with a key it does
    not take, an own one without its reason, or one from a reference with a reason, is refused."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LimitsError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path} is not TOML: {error}") from None
    limits = {}
    for rule, entries in data.items():
        if not isinstance(entries, dict):
            raise LimitsError(f"{path}: [{rule}] is not a table of limits")
        for name, entry in entries.items():
            where = f"{path}: {rule}.{name}"
            if not isinstance(entry, dict):
                raise LimitsError(f"{where} is not a table")
            missing = [key for key in ("value", "unit", "source") if key not in entry]
            if missing:
                raise LimitsError(f"{where} lacks {', '.join(missing)}")
            unknown = [key for key in entry if key not in KEYS]
            if unknown:
                raise LimitsError(f"{where} has {', '.join(unknown)}, where a limit takes {', '.join(KEYS)}")
            value = entry["value"]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LimitsError(f"{where} value {value!r} is not a number")
            if entry["source"] == OWN and not str(entry.get("reason", "")).strip():
                raise LimitsError(f"{where} is the project's own and gives no reason")
            if entry["source"] != OWN and not str(entry["source"]).strip():
                raise LimitsError(f"{where} has an empty source")
            if entry["source"] != OWN and "reason" in entry:
                raise LimitsError(f"{where} gives a reason, which only the project's own limits take; a "
                                  f"limit from a reference gives how we read it as its reading")
            limits[(rule, name)] = Limit(rule, name, float(value), entry["unit"], entry["source"],
                                         entry.get("reason", ""), entry.get("reading", ""))
    return limits


LIMITS = read_limits()


def limit(rule, name):
    try:
        return LIMITS[(rule, name)].value
    except KeyError:
        raise LimitsError(f"{LIMITS_FILE} has no {rule}.{name}") from None
