"""Trained codes handed to the lane"""

import json

import pytest

from benches.lane import common, read, write

TRAINED = {"pu": 65, "pd": 64, "vref": [33, 32], "coarse": [0, 1], "fine": [54, 60], "trim_even": [-3, 2],
           "trim_odd": [4, -1], "vref_level": 0.519, "shift_even": -0.0017, "shift_odd": 0.0021}


def write_codes(tmp_path, codes):
    path = tmp_path / "lane_codes.json"
    path.write_text(json.dumps(codes))
    return str(path)


def test_read_takes_the_first_byte(tmp_path):
    codes = read.load_codes(write_codes(tmp_path, TRAINED))
    assert codes == {"pu": 65, "pd": 64, "vref": 33, "coarse": 0, "fine": 54, "trim_even": -3, "trim_odd": 4,
                     "vref_level": 0.519, "shift_even": -0.0017, "shift_odd": 0.0021}


def test_write_takes_the_legs(tmp_path):
    assert write.load_codes(write_codes(tmp_path, TRAINED)) == {"pu": 65, "pd": 64}


def test_missing_file_fails(tmp_path):
    with pytest.raises(read.ReadError):
        read.load_codes(str(tmp_path / "none.json"))
    with pytest.raises(write.WriteError):
        write.load_codes(None)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lane_codes.json"
    path.write_text("{pu: 65")
    with pytest.raises(read.ReadError):
        read.load_codes(str(path))
    with pytest.raises(write.WriteError):
        write.load_codes(write_codes(tmp_path, {"pu": 65}))


@pytest.mark.parametrize("name, value", [("pu", 128), ("pd", -1), ("trim_even", [-16, 0]), ("trim_odd", [16, 0]),
                                         ("fine", [128, 0]), ("coarse", [4, 0]), ("vref", [64, 0]),
                                         ("vref_level", 0.9), ("shift_even", 0.25), ("shift_odd", float("nan"))])
def test_codes_out_of_range_fail(tmp_path, name, value):
    with pytest.raises(read.ReadError):
        read.load_codes(write_codes(tmp_path, dict(TRAINED, **{name: value})))


def test_missing_slicer_shift_fails(tmp_path):
    codes = dict(TRAINED)
    del codes["shift_odd"]
    with pytest.raises(read.ReadError):
        read.load_codes(write_codes(tmp_path, codes))


def test_second_byte_is_not_taken(tmp_path):
    codes = dict(TRAINED, trim_even=[0, -16])
    assert read.load_codes(write_codes(tmp_path, codes))["trim_even"] == 0
    assert common.CODE_RANGES["trim_even"] == (-15, 15)
