"""Known answers for the model step's start: the clearing reference pulse."""

import numpy as np
import pytest

from model import loop_model

PERIOD = loop_model.REFERENCE_PERIOD


def reference_rises(text):
    """Times at which the reference column goes from 0 to 1 in a d_source table."""
    rises, level = [], "0"
    for line in text.strip().splitlines():
        words = line.split()
        if words[1][0] == "1" and level == "0":
            rises.append(float(words[0]))
        level = words[1][0]
    return rises


def test_clearing_pulse_before_the_reference():
    print("model: one clearing pulse at 1.2 ns, then the reference from 9 ns")
    text = loop_model.reference_events(9e-9, 30e-9, reset_end=1.3e-9, divider_reset_end=0.6e-9, clear=1.2e-9)
    rises = reference_rises(text)
    assert rises[0] == pytest.approx(1.2e-9, rel=1e-6, abs=0)
    assert rises[1:4] == pytest.approx([9e-9, 17e-9, 25e-9], rel=1e-6, abs=0)
    assert "5.200000000000e-09 0s" in text
    plain = reference_rises(loop_model.reference_events(9e-9, 30e-9, reset_end=1.3e-9))
    assert plain[0] == pytest.approx(9e-9, rel=1e-6, abs=0)


def test_clearing_pulse_that_overlaps_fails():
    print("model: a clearing pulse that runs into the reference fails")
    with pytest.raises(loop_model.ModelError, match="clearing pulse"):
        loop_model.reference_events(9e-9, 30e-9, clear=6e-9)
    with pytest.raises(loop_model.ModelError, match="clearing pulse"):
        loop_model.reference_events(9e-9, 30e-9, clear=0.0)


def test_level_at_holds_each_event_until_the_next():
    print("model: an event listing read as steps, a high level held until it falls")
    times = np.array([0.0, 1.05e-9, 18.1e-9, 25.9e-9])
    levels = np.array([0, 1, 0, 1])
    found = loop_model.level_at(times, levels, [0.5e-9, 1.05e-9, 16.9e-9, 18.1e-9, 20e-9, 40e-9])
    assert found.tolist() == [0, 1, 1, 0, 0, 1]
    with pytest.raises(loop_model.ModelError):
        loop_model.level_at(times + 1e-9, levels, [0.5e-9])
