import pytest

from tests import reversed_pump


def test_caught_only_when_unlocked_for_the_pump():
    reason = "vc1 stepped the decisions' way in 3 of 44 cycles"
    caught, reasons = reversed_pump.verdict(f"locked = 0\nnot locked: {reason}\n")
    assert caught and reasons == [reason]
    assert not reversed_pump.verdict(f"locked = 1\nnot locked: {reason}\n")[0]
    assert not reversed_pump.verdict("locked = 0\nnot locked: the phase at the pulse spreads by 4 degrees\n")[0]
    with pytest.raises(ValueError):
        reversed_pump.verdict("locked: maybe\n")
