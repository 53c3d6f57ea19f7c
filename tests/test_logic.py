import pytest

from lerpcurrent.logic import read_count
from lerpcurrent.measure import MeasurementError

FINISH = "tb/lc_channel_tb.sv:240: $finish called at 82004450000 (1ps)\n"


def test_read_count_known_answer():
    text = "case 4 (beyond the trim range): cell 5 trimmed to code 3, best code 0\nfailures = 7\n"
    assert read_count(text + FINISH, "failures") == 7


def test_read_count_takes_the_named_count():
    text = "reset_unknowns = 0\nfailures = 12\n" + FINISH
    assert read_count(text, "failures") == 12
    assert read_count(text, "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    FINISH,
    "failures = 3\nfailures = 0\n" + FINISH,
    "failures = x\n" + FINISH,
    "failures = -1\n" + FINISH,
    "failures = \n" + FINISH,
    "failures = 0\n",
])
def test_read_count_rejects_a_missing_repeated_or_garbled_count(text):
    with pytest.raises(MeasurementError):
        read_count(text, "failures")
