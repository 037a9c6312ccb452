"""Assertions shared by the layout block tests."""


def assert_lvs_match(res):
    """netgen matched uniquely, with no property errors, pin mismatch or black box."""
    assert res["ok"], res
    assert res["final"] == "Circuits match uniquely."
    assert not res["property_errors"] and not res["pin_mismatch"] and not res["black_boxes"]
