import re

import pytest

from phetile.pattern import PatternError, parse


def test_malformed_pattern(malformed):
    groups = list(malformed["groups"]) or None
    with pytest.raises(PatternError) as caught:
        parse(malformed["pattern"], groups=groups)
    message = str(caught.value)
    if malformed["row"]:
        assert re.search(rf"\brow {malformed['row']}\b", message), message
    if malformed["column"]:
        assert re.search(rf"\bcolumn {malformed['column']}\b", message), message
    else:
        assert "column" not in message, message


@pytest.mark.parametrize("text", [None, 42, b"DABBAD/DBAABD", ["DABBAD", "DBAABD"]])
def test_pattern_must_be_a_string(text):
    with pytest.raises(PatternError):
        parse(text)


# unit ratio

def test_equal_counts_pass_by_default():
    assert parse("DABBAD/DBAABD").count("A") == 4


@pytest.mark.parametrize("text", ["DAABD", "DBAAD/DABAD"])
def test_two_to_one_ratio_passes(text):
    pattern = parse(text, ratio={"A": 2, "B": 1})
    assert pattern.count("A") == 2 * pattern.count("B")


@pytest.mark.parametrize("text", ["DABD", "DAAABD"], ids=["1:1", "3:1"])
def test_two_to_one_ratio_refuses_other_counts(text):
    with pytest.raises(PatternError):
        parse(text, ratio={"A": 2, "B": 1})


# centroids

@pytest.mark.parametrize("text", ["DABBAD/DBAABD", "DABABD/DBABAD"])
def test_common_centroid(text):
    pattern = parse(text)
    assert pattern.common_centroid()
    assert pattern.centroid("A") == pattern.centroid("B") == (2.5, 0.5)


@pytest.mark.parametrize("text, a, b", [
    ("DAABBD/DAABBD", (1.5, 0.5), (3.5, 0.5)),
    ("DBBAAD/DBBAAD", (3.5, 0.5), (1.5, 0.5)),
])
def test_split_centroid(text, a, b):
    pattern = parse(text)
    assert not pattern.common_centroid()
    assert pattern.centroid("A") == a
    assert pattern.centroid("B") == b


# mirror map

def test_mirror_swaps_groups():
    mapping = parse("DABABD/DBABAD").mirror_map()
    assert mapping["A"] == "B"
    assert mapping["B"] == "A"
    assert mapping["D"] == "D"


def test_mirror_keeps_groups():
    mapping = parse("DABBAD/DBAABD").mirror_map()
    assert mapping["A"] == "A"
    assert mapping["B"] == "B"
