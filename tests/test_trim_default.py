# Default DAC gain trim

from benches import loop, spur
from model import noise_budget


def test_one_default_trim():
    assert noise_budget.DEFAULT_TRIM == spur.default_trim()
    assert loop.QNC_TRIM == spur.default_trim()
