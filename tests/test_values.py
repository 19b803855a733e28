# Reader of name = value lines

import pytest

from measure.values import ValuesError, read_values


class CallerError(Exception):
    pass


# Known answers

def test_known_answer():
    print("reading two figures beside other lines")
    text = "model bench: running boost.sp\n  c_pf=1.0\nramp_current =  -1.143535e-06 from= 2e-07\n"
    values = read_values(text, ["c_pf", "ramp_current"], convert=lambda value: float(value.split()[0]))
    assert values == {"c_pf": 1.0, "ramp_current": -1.143535e-06}


def test_strict_known_answer():
    print("reading exact lines strictly")
    assert read_values("end_v = 1.5\n\nboost_v = -2\n", ["end_v", "boost_v"], strict=True) == \
        {"end_v": 1.5, "boost_v": -2.0}


def test_folded_case():
    print("reading upper-case names folded to lower case")
    assert read_values("A_END = 2.4\n", ["a_end"], fold_case=True) == {"a_end": 2.4}
    with pytest.raises(ValuesError, match="has no a_end"):
        read_values("A_END = 2.4\n", ["a_end"])


# Repeated names

@pytest.mark.parametrize("first, second", [("1.5", "2.5"), ("2.5", "1.5")])
def test_last_repeat_counts(first, second):
    print(f"reading a = {first} then a = {second}, keeping the last")
    assert read_values(f"a = {first}\na = {second}\n", ["a"], repeats="last") == {"a": float(second)}


@pytest.mark.parametrize("first, second", [("0.933", "0.9"), ("0.9", "0.933")])
def test_differing_repeat_fails(first, second):
    print(f"reading a3 = {first} then a3 = {second} where repeats must agree")
    assert read_values(f"a3 = {first}\na3 = {first}\n", ["a3"], repeats="same") == {"a3": float(first)}
    with pytest.raises(ValuesError, match=f"more than once.*{first}, {second}"):
        read_values(f"a3 = {first}\na3 = {second}\n", ["a3"], repeats="same")


def test_any_repeat_fails_by_default():
    print("reading the same line twice")
    with pytest.raises(ValuesError, match="more than once"):
        read_values("a = 1\na = 1\n", ["a"])


# Missing and garbled inputs

def test_missing_name_fails():
    print("reading without io_na")
    with pytest.raises(ValuesError, match="has no io_na, vd_v"):
        read_values("a1 = 0.942\n", ["a1", "io_na", "vd_v"])


@pytest.mark.parametrize("text", ["", "\n\n", "a =\n", "a: 1\n"])
def test_empty_input_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(ValuesError, match="has no a"):
        read_values(text, ["a"])


@pytest.mark.parametrize("value", ["high", "0.49 V", "1.5x"])
def test_garbled_value_fails(value):
    print(f"reading vd_v = {value}")
    with pytest.raises(ValuesError, match="not a number"):
        read_values(f"vd_v = {value}\n", ["vd_v"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999"])
def test_infinite_value_fails(value):
    print(f"reading vd_v = {value}")
    with pytest.raises(ValuesError, match="not finite"):
        read_values(f"vd_v = {value}\n", ["vd_v"])


def count(value):
    if not value.isdigit():
        raise ValueError(value)
    return int(value)


def test_converter_refusal_fails():
    print("reading a negative count")
    assert read_values("failures = 12\n", ["failures"], convert=count) == {"failures": 12}
    with pytest.raises(ValuesError, match="not a number"):
        read_values("failures = -1\n", ["failures"], convert=count)


@pytest.mark.parametrize("text, message", [
    ("end_v = 1.5\nFATAL: stop\n", "unparsed line"),
    ("end_v=1.5\n", "unparsed line"),
    ("end_v = 1.5 V\n", "unparsed line"),
    ("end_v = 1.5\nripple_v = 0.1\n", "unexpected ripple_v"),
])
def test_strict_refuses_other_lines(text, message):
    print(f"reading {text!r} strictly")
    with pytest.raises(ValuesError, match=message):
        read_values(text, ["end_v"], strict=True)


def test_caller_error_and_wording():
    print("reading with a caller's own error and message")
    with pytest.raises(CallerError, match="^the model printed no boost_v$"):
        read_values("end_v = 1.5\n", ["end_v", "boost_v"], wording={"missing": "the model printed no {names}"},
                    error=CallerError)


def test_unknown_repeat_mode_fails():
    print("reading with a repeat mode that does not exist")
    with pytest.raises(ValueError, match="repeats"):
        read_values("a = 1\n", ["a"], repeats="first")
