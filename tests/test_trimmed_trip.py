# ---------------------------------------------------------------------------
# test_trimmed_trip.py    sort search and trip levels on a stand-in circuit
# ---------------------------------------------------------------------------
import math

import pytest

from measure import MeasurementError
from trimmed_trip import CHECKS, LSB, check_levels, deck_body, sort_search, trip_search


class Converter:
    """Ideal cell converter whose transitions sit offset_lsb high, each trim
    code moving them step_lsb higher; records the runs as Circuit does."""

    def __init__(self, offset_lsb, step_lsb=0.12, unsettled=False):
        self.offset = offset_lsb
        self.step = step_lsb
        self.unsettled = unsettled
        self.runs = []

    def codes(self, name, trim, levels):
        codes = [min(255, max(0, math.floor(volts / LSB - self.offset - self.step * trim))) for volts in levels]
        if self.unsettled and len(codes) == 3:
            codes[1] -= 1
        self.runs.append(name)
        return codes


def test_check_levels_read_the_codes_either_side():
    assert [expected for _, _, expected in CHECKS] == [136, 137, 154, 155]
    checks = check_levels(Converter(0.0), 0)
    assert all(read == expected for _, expected, read in checks.values())


def test_untrimmed_offset_shows_wrong_codes():
    checks = check_levels(Converter(0.4), 0)
    assert sum(read != expected for _, expected, read in checks.values()) == 2


@pytest.mark.parametrize("offset", [-0.8, 0.45])
def test_code_found_clears_the_checks(offset):
    circuit = Converter(offset)
    code, at_end, probes = sort_search(circuit)
    assert not at_end
    assert len(probes) == len(circuit.runs) == 5
    assert code == math.floor(-offset / 0.12)
    checks = check_levels(circuit, code)
    assert all(read == expected for _, expected, read in checks.values())


def test_trip_search_follows_the_trim():
    circuit = Converter(-0.5)
    untrimmed, trimmed = trip_search(circuit, 0), trip_search(circuit, 4)
    for name in ("por", "bor"):
        assert untrimmed[name]["from_transition_lsb"] == pytest.approx(-0.5, abs=0.03)
        assert trimmed[name]["from_transition_lsb"] == pytest.approx(-0.02, abs=0.03)
    assert untrimmed["bor"]["error_lsb"] == pytest.approx(155 - 0.5 - 910 / (LSB * 1e3), abs=0.03)


def test_unsettled_bor_level_fails():
    with pytest.raises(MeasurementError):
        trip_search(Converter(0.0, unsettled=True), 0)


def test_deck_settings_replace_their_defaults():
    body = deck_body({"trim_code": -7, "level3": "0.9000000"})
    assert ".param trim_code   = -7" in body
    assert ".param level3      = 0.9000000" in body


def test_unknown_deck_setting_fails():
    with pytest.raises(MeasurementError):
        deck_body({"trim_step": 1})
