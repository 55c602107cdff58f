import pytest

from jorocheck.errors import JorocheckError
from jorocheck.liberty import function as fn


def test_operators_and_precedence():
    a21oi = fn.parse("!((A1*A2)+B1)")
    assert a21oi.eval({"A1": 1, "A2": 1, "B1": 0}) is False
    assert a21oi.eval({"A1": 1, "A2": 0, "B1": 0}) is True
    # AND binds tighter than XOR, XOR tighter than OR
    mixed = fn.parse("A | B ^ C & D")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    assert mixed.eval(dict(A=a, B=b, C=c, D=d)) == bool(a or (b ^ (c and d)))
    assert fn.parse("A' B").eval({"A": 0, "B": 1}) is True      # postfix NOT, juxtaposed AND
    assert fn.parse("!(A+B+C)").variables() == {"A", "B", "C"}


@pytest.mark.parametrize("bad", ["", "A +", "(A", "A $ B", "A B )"])
def test_garbled_function_fails(bad):
    with pytest.raises(fn.FunctionError):
        fn.parse(bad)


def test_sensitising_states_respect_when():
    function, inputs = "!((A1*A2)+B1)", ["A1", "A2", "B1"]
    assert fn.sensitising_states(function, "A1", inputs) == [{"A2": True, "B1": False}]
    all_b1 = fn.sensitising_states(function, "B1", inputs)
    assert [fn.state_string(state) for state in all_b1] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    when_b1 = fn.sensitising_states(function, "B1", inputs, "(A1 * !A2)")
    assert [fn.state_string(state) for state in when_b1] == ["A1&!A2"]


def test_unateness():
    assert fn.unateness("!(A+B+C)", "B", ["A", "B", "C"]) == "negative_unate"
    assert fn.unateness("A*B", "A", ["A", "B"]) == "positive_unate"
    assert fn.unateness("!(A^B)", "A", ["A", "B"]) == "non_unate"
    assert fn.unateness("A", "B", ["A", "B"]) is None


def test_unknown_pin_fails():
    with pytest.raises(fn.FunctionError):
        fn.sensitising_states("!(A+D)", "A", ["A", "B"])


def test_function_error_is_a_jorocheck_error():
    assert issubclass(fn.FunctionError, JorocheckError)
    assert issubclass(fn.FunctionError, ValueError)
