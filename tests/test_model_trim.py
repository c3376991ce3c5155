# ---------------------------------------------------------------------------
# test_model_trim.py    trim pins, tester's search and the model's decode
# ---------------------------------------------------------------------------
import math

import pytest

from measure import MeasurementError
from model_bench import compile_model, run_model
from model_params import TRIM_CODES, trim_shift_name
from model_records import CHANGE_DELAY, CONVERSION, FIRST_START, held_codes, second_codes, write_parameters
from trim_search import SORT_CODE, SORT_LEVEL, SearchError, probe_count, search, trim_code, trim_word

GAIN = 0.95
TOP_LSB_MV = GAIN * 0.9 / 256 * 1e3          # one LSB at the comparator


def ideal_values(step_mv=0.4, noise_uv=0.0):
    values = {"divider_gain": 0.6, "sampling_gain": GAIN, "top_offset_mv": 0.0, "cmp_offset_mv": 0.0,
              "cmp_noise_uv": noise_uv, "vref": 0.9, "vcm": 0.9, "vref_droop_mv": 0.0}
    values |= {f"weight{bit}": 2.0 ** bit for bit in range(8)}
    values |= {trim_shift_name(code): -step_mv * code for code in TRIM_CODES}
    return values


# ---------------------------------------------------------------- pins
@pytest.mark.parametrize("code, word", [(0, 0b00000), (1, 0b00001), (7, 0b00111), (15, 0b01111),
                                        (-1, 0b10001), (-8, 0b11000), (-15, 0b11111)])
def test_trim_word_is_sign_and_magnitude(code, word):
    assert trim_word(code) == word
    assert trim_code(word) == code


def test_minus_zero_is_code_zero():
    assert trim_code(0b10000) == 0
    assert sorted(trim_code(word) for word in range(32)) == sorted(list(range(-15, 16)) + [0])


@pytest.mark.parametrize("code", [16, -16, 2.5])
def test_code_outside_the_pins_fails(code):
    with pytest.raises(SearchError):
        trim_word(code)
    with pytest.raises(SearchError):
        trim_code(32)


# ---------------------------------------------------------------- search
def ideal_probe(offset_lsb, step_lsb=0.12, asked=None):
    """An ideal converter at the sort level that reads offset_lsb high at code 0."""
    def probe(code, reads):
        if asked is not None:
            asked.append(reads)
        return [math.floor(SORT_CODE + offset_lsb - step_lsb * code)] * reads
    return probe


@pytest.mark.parametrize("offset_lsb, expected", [(0.5, 4), (0.05, 0), (-0.05, -1), (-1.0, -9), (1.75, 14)])
def test_search_finds_the_highest_code_still_reading_155(offset_lsb, expected):
    code, at_end, _ = search(ideal_probe(offset_lsb))
    assert code == expected
    assert not at_end


@pytest.mark.parametrize("offset_lsb, expected", [(2.0, 15), (-2.0, -15)])
def test_search_at_either_end_is_flagged(offset_lsb, expected):
    code, at_end, _ = search(ideal_probe(offset_lsb))
    assert code == expected
    assert at_end


def test_last_two_probes_take_five_reads():
    asked = []
    search(ideal_probe(0.5, asked=asked))
    assert probe_count() == 5
    assert asked == [1, 1, 1, 5, 5]


def flipping_probe(flipped):
    """An ideal converter 0.5 LSB high whose voted probes read wrong in `flipped` of five."""
    def probe(code, reads):
        right = math.floor(SORT_CODE + 0.5 - 0.12 * code)
        wrong = SORT_CODE - 1 if right >= SORT_CODE else SORT_CODE
        count = flipped if reads == 5 else 0
        return [wrong] * count + [right] * (reads - count)
    return probe


def test_majority_of_five_outvotes_two_wrong_reads():
    assert search(flipping_probe(2))[0] == 4
    assert search(flipping_probe(3))[0] != 4


def test_even_vote_is_refused():
    with pytest.raises(SearchError):
        search(ideal_probe(0.5), votes=4)


def test_probe_giving_the_wrong_count_fails():
    with pytest.raises(SearchError):
        search(lambda code, reads: [SORT_CODE])


# ---------------------------------------------------------------- decode in the model
@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("image"))


def test_model_decodes_every_word_between_conversions(image, tmp_path):
    # One LSB a step and a cell level at the centre of code 155, so each word
    # reads 155 less its code.
    values = ideal_values(step_mv=TOP_LSB_MV)
    parameters = write_parameters(tmp_path, values)
    level = (SORT_CODE + 0.5) * 1.5 / 256
    lines = [f"0 {level:.9f} 0 0 0"]
    for word in range(32):
        when = FIRST_START + CONVERSION * 2 * word + CHANGE_DELAY
        lines.append(f"{when * 1e9:.3f} {level:.9f} 0 0 {word}")
    end = FIRST_START + CONVERSION * 66
    lines.append(f"{end * 1e9:.3f} {level:.9f} 0 0 31")
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("\n".join(lines) + "\n")

    codes = second_codes(run_model(image, parameters, [f"+stimulus={stimulus}"], folder=tmp_path), 32)
    assert list(codes) == [SORT_CODE - trim_code(word) for word in range(32)]


def test_model_search_at_a_known_offset(image, tmp_path):
    # +1.0 mV of comparator offset is 0.30 LSB, so code +2 at 0.12 LSB a step
    values = ideal_values() | {"cmp_offset_mv": 1.0}

    def probe(code, reads):
        return held_codes(tmp_path, image, values, SORT_LEVEL, trim_word(code), reads, seed=1)

    code, at_end, probes = search(probe)
    assert (code, at_end) == (2, False)
    assert [len(codes) for _, codes in probes] == [1, 1, 1, 5, 5]


def test_model_refuses_a_missing_trim_shift(image, tmp_path):
    parameters = write_parameters(tmp_path, ideal_values())
    text = parameters.read_text()
    parameters.write_text("".join(line + "\n" for line in text.splitlines() if "plus7" not in line))
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0 0.9 0 0 0\n2000000 0.9 0 0 0\n")
    with pytest.raises(MeasurementError, match="30 trim shifts"):
        run_model(image, parameters, [f"+stimulus={stimulus}"], folder=tmp_path)
