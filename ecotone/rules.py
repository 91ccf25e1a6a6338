"""The SG13G2 rule table (rules/sg13g2.toml)."""
import math
import re
import tomllib
from pathlib import Path

from . import ROOT

TABLE = ROOT / "rules" / "sg13g2.toml"
DBU = 0.001


class RuleError(Exception):
    pass


def _entry_at(text, message):
    """', in entry NAME' for the table header above the line a TOML error names."""
    found = re.search(r"at line (\d+)", message)
    if not found:
        return ""
    headers = [re.match(r"\s*\[([^\]]+)\]", line) for line in text.splitlines()[:int(found[1])]]
    names = [header[1].strip() for header in headers if header]
    return f", in entry '{names[-1]}'" if names else ""


class Rules:
    """Values of the rule table by entry name, in um, with their rule names."""

    def __init__(self, path=TABLE):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise RuleError(f"{self.path}: cannot read the rule table ({error.strerror})") from None
        try:
            self.table = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"{self.path}: garbled rule table{_entry_at(text, str(error))}: {error}") from None
        self.layers = self._read_layers()
        self.entries = {name: entry for name, entry in self.table.items() if name != "layer"}
        for name in self.entries:
            self._entry(name)

    def _read_layers(self):
        layers = self.table.get("layer")
        if not isinstance(layers, dict) or not layers:
            raise RuleError(f"{self.path}: the [layer] table is missing")
        for name, pair in layers.items():
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) and n >= 0 for n in pair)):
                raise RuleError(f"{self.path}: layer '{name}' must be [layer, datatype], not {pair!r}")
        return {name: tuple(pair) for name, pair in layers.items()}

    def _entry(self, name):
        entry = self.table.get(name)
        if entry is None:
            raise RuleError(f"{self.path}: entry '{name}' is missing")
        if not isinstance(entry, dict):
            raise RuleError(f"{self.path}: entry '{name}' is not a table")
        value, rule = entry.get("value"), entry.get("rule")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RuleError(f"{self.path}: entry '{name}' has no usable value ({value!r})")
        if not isinstance(rule, str) or not rule:
            raise RuleError(f"{self.path}: entry '{name}' names no rule")
        return entry

    def __getitem__(self, name):
        """The value of an entry in um (um2 for areas)."""
        return float(self._entry(name)["value"])

    def rule(self, name):
        return self._entry(name)["rule"]

    def dbu(self, name):
        """The value of a length entry in database units (1 nm)."""
        return round(self[name] / DBU)

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.path}: layer '{name}' is missing from [layer]")
        return self.layers[name]
