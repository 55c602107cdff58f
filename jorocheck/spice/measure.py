from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from jorocheck.errors import JorocheckError

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.:/\[\]-]*")


class MeasureError(JorocheckError):
    pass


# RECORDS

@dataclass
class Record:
    id: str
    fields: dict[str, float | None]
    deck: str = field(default="", compare=False)
    line: int = field(default=0, compare=False)

    def require(self, name: str) -> float:
        """The field's value; a failed or absent measure is an error."""
        where = f"{self.deck}: line {self.line}" if self.line else self.deck
        if name not in self.fields:
            raise MeasureError(f"{where}: record {self.id} has no field {name!r} "
                               f"(fields: {', '.join(self.fields) or 'none'}); expected {name}=<number>")
        value = self.fields[name]
        if value is None:
            raise MeasureError(f"{where}: record {self.id}: measure {name!r} failed (empty value); "
                               "expected a number")
        return value


# DECK LINES

def echo_record(record: str, names: list[str]) -> str:
    """The .control line that prints one record of the named ngspice variables."""
    return 'echo "JC ' + " ".join([record] + [f"{n}=$&{n}" for n in names]) + '"'


def echo_end(count: int) -> str:
    return f'echo "JC_END {count}"'


# PARSING

def _value(text: str, deck: str, n: int, line: str, name: str) -> float | None:
    if text == "":
        return None
    if not _NUMBER.fullmatch(text):
        raise MeasureError(f"{deck}: line {n}: field {name}={text!r} is not a number; "
                           f"expected {name}=<number> or {name}= (failed measure): {line!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{deck}: line {n}: field {name}={text!r} is not finite; expected a number: {line!r}")
    return value


# A deck's .control block echoes one line a record, `JC <record> <field>=$&name ...`, then
# `JC_END <count>`. ngspice prints each value as a number (2.51386E-11) or, where a `meas`
# failed, as nothing (`field=`, read as None). Output that breaks this is no result.
def parse_records(text: str, deck_name: str) -> list[Record]:
    """The JC records of a run's output, checked against its JC_END count."""
    records: list[Record] = []
    seen: dict[str, int] = {}
    end: tuple[int, int] | None = None
    lines = text.splitlines()
    for n, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0] not in ("JC", "JC_END"):
            continue
        if end is not None:
            raise MeasureError(f"{deck_name}: line {n}: {words[0]} after JC_END (line {end[0]}); "
                               f"expected JC_END last: {line!r}")
        if words[0] == "JC_END":
            if len(words) != 2 or not re.fullmatch(r"[0-9]+", words[1]):
                raise MeasureError(f"{deck_name}: line {n}: expected 'JC_END <count>': {line!r}")
            end = (n, int(words[1]))
            continue
        if len(words) < 3:
            raise MeasureError(f"{deck_name}: line {n}: expected 'JC <record> <field>=<value> ...': {line!r}")
        record_id = words[1]
        if not _NAME.fullmatch(record_id):
            raise MeasureError(f"{deck_name}: line {n}: record id {record_id!r} is not a name; "
                               f"expected 'JC <record> <field>=<value> ...': {line!r}")
        if record_id in seen:
            raise MeasureError(f"{deck_name}: line {n}: record {record_id} repeats line {seen[record_id]}; "
                               f"expected each record once")
        fields: dict[str, float | None] = {}
        for word in words[2:]:
            name, eq, value = word.partition("=")
            if not eq or not _NAME.fullmatch(name):
                raise MeasureError(f"{deck_name}: line {n}: {word!r} is not <field>=<value>: {line!r}")
            if name in fields:
                raise MeasureError(f"{deck_name}: line {n}: field {name} appears twice in record {record_id}: {line!r}")
            fields[name] = _value(value, deck_name, n, line, name)
        seen[record_id] = n
        records.append(Record(record_id, fields, deck_name, n))
    if end is None:
        raise MeasureError(f"{deck_name}: line {len(lines)}: output ends without 'JC_END <count>'; "
                           f"expected the deck to finish its .control block (records seen: {len(records)})")
    if end[1] != len(records):
        raise MeasureError(f"{deck_name}: line {end[0]}: JC_END declares {end[1]} records, "
                           f"the output holds {len(records)}")
    return records
