import pytest

from measure.codes import model_error

TRANSISTORS = [0, 3, 256, 511, 512, 768, 1021, 1023]


def test_equal_codes_agree():
    assert model_error(TRANSISTORS, TRANSISTORS) == 0


@pytest.mark.parametrize("changes, expected", [({3: +1, 6: -2}, 2), ({3: -2, 6: +1}, 2), ({0: +3}, 3)])
def test_largest_difference_either_way(changes, expected):
    model = [code + changes.get(index, 0) for index, code in enumerate(TRANSISTORS)]
    assert model_error(TRANSISTORS, model) == expected
    assert model_error(model, TRANSISTORS) == expected


def test_missing_or_garbled_codes_fail():
    with pytest.raises(ValueError):
        model_error(TRANSISTORS, TRANSISTORS[:-1])
    with pytest.raises(ValueError):
        model_error([], [])
    with pytest.raises(ValueError):
        model_error(TRANSISTORS, TRANSISTORS[:-1] + [1024])
    with pytest.raises(ValueError):
        model_error(TRANSISTORS, TRANSISTORS[:-1] + [1023.0])
