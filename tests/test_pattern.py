import pytest

from lazslope.pattern import DUMMY, PatternError, centroid, common_centroid, neighbour


@pytest.mark.parametrize("counts", [(2, 2), (2, 4, 6), (8, 2), (4, 4), (2,)])
def test_every_centroid_at_the_array_centre(counts):
    devices = [(f"M{index}", count) for index, count in enumerate(counts)]
    rows = common_centroid(devices)
    middle = ((len(rows[0]) - 1) / 2, 0.5)
    for name, count in devices:
        assert centroid(rows, name) == pytest.approx(middle, abs=1e-12)
        assert [row.count(name) for row in rows] == [count // 2, count // 2]


def test_rows_have_a_dummy_at_each_end_and_nowhere_else():
    rows = common_centroid([("A", 2), ("B", 4), ("C", 6)])
    for row in rows:
        assert row[0] == row[-1] == DUMMY
        assert DUMMY not in row[1:-1]
        assert len(row) == 6 + 2


def test_centroid_by_hand():
    # A and B with two units each: upper row d A B d, lower row d B A d
    rows = common_centroid([("A", 2), ("B", 2)])
    assert rows == [[DUMMY, "A", "B", DUMMY], [DUMMY, "B", "A", DUMMY]]
    # A sits at columns 1 (row 0) and 2 (row 1): (1 + 2) / 2 = 1.5, and rows (0 + 1) / 2 = 0.5
    assert centroid(rows, "A") == (1.5, 0.5)


def test_units_are_spread_along_the_row():
    rows = common_centroid([("A", 2), ("B", 4), ("C", 6)])
    assert rows[0][1:-1] == ["C", "B", "A", "C", "B", "C"]


@pytest.mark.parametrize("devices, words", [
    ([], "at least one device"),
    ([("A", 3)], "odd count"),
    ([("A", 2), ("B", 5)], "B has 5 units"),
    ([("A", 0)], "positive"),
    ([("A", -2)], "positive"),
    ([("A", 2.0)], "whole number"),
    ([("A", 2), ("A", 2)], "distinct"),
    ([(DUMMY, 2)], "distinct"),
])
def test_bad_counts_fail(devices, words):
    with pytest.raises(PatternError, match=words):
        common_centroid(devices)


def test_centroid_of_an_absent_device_fails():
    with pytest.raises(PatternError, match="no unit"):
        centroid(common_centroid([("A", 2)]), "B")


def test_a_row_end_dummy_takes_its_neighbour():
    rows = common_centroid([("A", 2), ("B", 4)])
    assert [neighbour(row, column) for row in rows for column in (0, len(row) - 1)] == [
        rows[0][1], rows[0][-2], rows[1][1], rows[1][-2]]


@pytest.mark.parametrize("column", [1, 3])
def test_a_slot_that_holds_no_row_end_dummy_has_no_neighbour(column):
    with pytest.raises(PatternError, match="holds no row-end dummy"):
        neighbour(common_centroid([("A", 2), ("B", 4)])[0], column)
