# ---------------------------------------------------------------------------
# test_model_trim.py    majority vote, and the trim decode of the model
# ---------------------------------------------------------------------------
import math

import pytest

from measure import MeasurementError
from model_bench import compile_model, run_model
from model_params import TRIM_CODES, trim_shift_name
from model_records import CHANGE_DELAY, CONVERSION, FIRST_START, held_codes, second_codes, write_parameters
from trim_search import SORT_CODE, SORT_LEVEL, search, trim_code, trim_word

GAIN = 0.95
TOP_LSB_MV = GAIN * 0.9 / 256 * 1e3          # one LSB at the comparator


def ideal_values(step_mv=0.4):
    values = {"divider_gain": 0.6, "sampling_gain": GAIN, "top_offset_mv": 0.0, "cmp_offset_mv": 0.0,
              "cmp_noise_uv": 0.0, "vref": 0.9, "vcm": 0.9, "vref_droop_mv": 0.0}
    values |= {f"weight{bit}": 2.0 ** bit for bit in range(8)}
    values |= {trim_shift_name(code): -step_mv * code for code in TRIM_CODES}
    return values


# ---------------------------------------------------------------- majority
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
