# ---------------------------------------------------------------------------
# test_trim_search.py    sort search of the trim code
# ---------------------------------------------------------------------------
import math

import pytest

from trim_search import HIGHEST, LOWEST, SORT_CODE, SearchError, probe_count, search, trim_code, trim_word


def converter(shift_lsb, step_lsb=0.12):
    """Raw code at the sort level for a die whose transitions sit shift_lsb
    high, each trim code moving them step_lsb higher."""
    def probe(code, reads):
        return [math.floor(SORT_CODE - shift_lsb - step_lsb * code)] * reads
    return probe


# ---------------------------------------------------------------- pins
@pytest.mark.parametrize("code, word", [(0, 0), (1, 1), (7, 7), (15, 15), (-1, 17), (-8, 24), (-15, 31)])
def test_sign_and_magnitude(code, word):
    assert trim_word(code) == word
    assert trim_code(word) == code


def test_minus_zero_is_code_zero():
    assert trim_code(16) == 0


@pytest.mark.parametrize("code", [16, -16, 2.5])
def test_code_outside_the_range_fails(code):
    with pytest.raises(SearchError):
        trim_word(code)


def test_word_of_six_bits_fails():
    with pytest.raises(SearchError):
        trim_code(32)


# ---------------------------------------------------------------- search
def test_five_probes_cover_the_range():
    assert probe_count() == 5


@pytest.mark.parametrize("shift, found", [(-0.30, 2), (0.30, -3), (0.0, 0), (-1.0, 8), (1.3, -11)])
def test_highest_code_that_reads_the_target(shift, found):
    code, at_end, probes = search(converter(shift))
    assert code == found
    assert not at_end
    assert len(probes) == 5


def test_code_found_leaves_the_transition_within_one_step_below():
    for shift in (-1.37, -0.55, 0.02, 0.81):
        code, _, _ = search(converter(shift))
        transition = SORT_CODE + shift + 0.12 * code
        assert SORT_CODE - 0.12 < transition <= SORT_CODE


@pytest.mark.parametrize("shift, end", [(3.0, LOWEST), (-3.0, HIGHEST), (15 * 0.12 + 0.05, LOWEST)])
def test_search_at_either_end_is_flagged(shift, end):
    code, at_end, _ = search(converter(shift))
    assert code == end
    assert at_end


def test_last_two_probes_take_five_reads():
    _, _, probes = search(converter(-0.3))
    assert [len(codes) for _, codes in probes] == [1, 1, 1, 5, 5]


def test_majority_outvotes_a_flipped_read():
    # the true answer is 2; every voted probe has one read flipped
    ideal = converter(-0.3)

    def noisy(code, reads):
        codes = ideal(code, reads)
        if reads > 1:
            codes[0] = SORT_CODE - 1 if codes[0] >= SORT_CODE else SORT_CODE
        return codes

    assert search(noisy)[0] == 2


def test_probe_that_returns_too_few_codes_fails():
    with pytest.raises(SearchError):
        search(lambda code, reads: [SORT_CODE])


def test_even_vote_fails():
    with pytest.raises(SearchError):
        search(converter(0.0), votes=4)
