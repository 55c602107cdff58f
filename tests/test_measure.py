import pytest

from jorocheck.errors import JorocheckError
from jorocheck.spice.measure import MeasureError, Record, echo_end, echo_record, parse_records

GOOD = """\
Circuit: * nor3_1 delay

No. of Data Rows : 513
d                   =  2.511747e-11 targ=  1.406175e-10 trig=  1.155000e-10
JC p0 d=2.51175E-11 s=1.9E-11 vend=1.2
Error: measure  d  trig(TARG) : out of interval
JC p1 d= s=-3.5e-12 vend=.5
JC p2 q=7
JC_END 3
Note: Simulation executed from .control section
"""


def test_good_text():
    records = parse_records(GOOD, "delay/x")
    assert [record.id for record in records] == ["p0", "p1", "p2"]
    assert records[0].fields == {"d": 2.51175e-11, "s": 1.9e-11, "vend": 1.2}
    assert records[1].fields == {"d": None, "s": -3.5e-12, "vend": 0.5}
    assert records[2].fields == {"q": 7.0}
    assert records[0].require("d") == 2.51175e-11
    assert records[1].line == 7


def test_require_of_a_failed_measure_fails():
    record = parse_records(GOOD, "delay/x")[1]
    with pytest.raises(MeasureError, match=r"delay/x: line 7: record p1: measure 'd' failed") as e:
        record.require("d")
    assert isinstance(e.value, JorocheckError)


def test_require_of_an_absent_field_fails():
    with pytest.raises(MeasureError, match="no field 'x'"):
        Record("p0", {"d": 1.0}, "deck").require("x")


def test_no_records():
    assert parse_records("JC_END 0\n", "d") == []


def test_echo_lines():
    assert echo_record("p3", ["d", "s"]) == 'echo "JC p3 d=$&d s=$&s"'
    assert echo_end(4) == 'echo "JC_END 4"'


@pytest.mark.parametrize("text, line, expected", [
    ("JC\nJC_END 1\n", 1, "expected 'JC <record>"),
    ("JC p0\nJC_END 1\n", 1, "expected 'JC <record>"),
    ("JC p0 d 1\nJC_END 1\n", 1, "is not <field>=<value>"),
    ("JC p0 =1\nJC_END 1\n", 1, "is not <field>=<value>"),
    ("JC p0 d=1 d=2\nJC_END 1\n", 1, "appears twice"),
    ("JC p0 d=1\nJC p0 d=2\nJC_END 2\n", 2, "record p0 repeats line 1"),
    ("JC p0 d=1\nJC_END\n", 2, "expected 'JC_END <count>'"),
    ("JC p0 d=1\nJC_END one\n", 2, "expected 'JC_END <count>'"),
    ("JC p0 d=1\nJC_END 1 2\n", 2, "expected 'JC_END <count>'"),
    ("JC p0 d=1\nJC_END 1\nJC p1 d=2\n", 3, "after JC_END"),
    ("JC p0 d=1\nJC_END 1\nJC_END 1\n", 3, "after JC_END"),
])
def test_garbled_jc_lines_fail(text, line, expected):
    with pytest.raises(MeasureError) as e:
        parse_records(text, "delay/nor3/A/s0")
    message = str(e.value)
    assert message.startswith(f"delay/nor3/A/s0: line {line}: ")
    assert expected in message and "\n" not in message


@pytest.mark.parametrize("value", ["2.5E-11x", "nan", "inf", "1,5", "--1", "E-11", "1e", "0x10", "1_0", "(1"])
def test_unparsed_numbers_fail(value):
    with pytest.raises(MeasureError, match=r"deck: line 2: field d=.* (is not a number|is not finite)"):
        parse_records(f"* title\nJC p0 d={value}\nJC_END 1\n", "deck")


@pytest.mark.parametrize("value, number", [("1", 1.0), ("-1.5e+03", -1500.0), ("+.5E-2", 0.005), ("3.", 3.0)])
def test_numbers_ngspice_prints(value, number):
    (record,) = parse_records(f"JC p0 d={value}\nJC_END 1\n", "deck")
    assert record.fields["d"] == number


def test_missing_jc_end_fails():
    with pytest.raises(MeasureError, match=r"deck: line 3: output ends without 'JC_END <count>'.*records seen: 2"):
        parse_records("JC p0 d=1\nJC p1 d=2\n* aborted\n", "deck")


def test_empty_output_fails():
    with pytest.raises(MeasureError, match="without 'JC_END"):
        parse_records("", "deck")


@pytest.mark.parametrize("count", [1, 3])
def test_count_mismatch_fails_both_ways(count):
    with pytest.raises(MeasureError, match=f"deck: line 3: JC_END declares {count} records, the output holds 2"):
        parse_records(f"JC p0 d=1\nJC p1 d=2\nJC_END {count}\n", "deck")


def test_records_compare_by_id_and_fields_only():
    assert Record("p0", {"d": 1.0}, "a", 3) == Record("p0", {"d": 1.0}, "b", 0)
    assert Record("p0", {"d": 1.0}) != Record("p0", {"d": None})
