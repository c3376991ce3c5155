# ---------------------------------------------------------------------------
# test_model_params.py    model parameters from block readings
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from measure import MeasurementError
from model_params import (TRIM_CODES, array_parameters, array_plan, check_extracted, divider_parameters, figures_of,
                          line_fit, parameter_lines, read_parameters, trim_bench_name, trim_parameters,
                          trim_shift_name)

CASES = Path(__file__).resolve().parent / "cases"

NOMINAL = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0]


def array_readings(weights=NOMINAL, gain=0.95, offset=-0.3e-3, drift=0.0, vref=0.9, vcm=0.9):
    """Figures of the array run for an array of known weights, gain and top-node offset."""
    plan, _ = array_plan()
    lsb_step = gain * vref / 256
    figures = {"vcm_held": vcm, "vref_held": vref}
    for index, (_, _, _, vin, slots) in enumerate(plan):
        figures[f"vin_sampled{index}"] = vin
        for number, (slot, code) in enumerate(slots):
            moved = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            held = drift * (slot - plan[0][4][0][0]) if index == 0 else 0.0
            figures[f"top_{index}_{number}"] = vcm + offset + lsb_step * moved - gain * vin + held
    return figures


# ---------------------------------------------------------------- array
def test_ideal_array_gives_binary_weights():
    found = array_parameters(array_readings())
    assert found["weights"] == pytest.approx(NOMINAL, abs=1e-9)
    assert found["sampling_gain"] == pytest.approx(0.95)
    assert found["top_offset_mv"] == pytest.approx(-0.3)
    assert found["sampling_residual_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_msb_pair_shows_in_weights():
    swapped = NOMINAL[:6] + [128.0, 64.0]
    found = array_parameters(array_readings(swapped))
    assert found["weights"][7] == pytest.approx(64.0)
    assert found["weights"][6] == pytest.approx(128.0)


def test_doubled_lsb_weight_is_read_as_two():
    doubled = [2.0] + NOMINAL[1:]
    assert array_parameters(array_readings(doubled))["weights"][0] == pytest.approx(2.0)


def test_hold_drift_is_taken_out_of_the_steps():
    # 1 mV per ms on the top node is 0.33 LSB per ms at this gain
    found = array_parameters(array_readings(drift=1.0))
    assert found["weights"] == pytest.approx(NOMINAL, abs=1e-6)
    assert found["hold_drift_lsb_per_ms"] == pytest.approx(1e-3 / (0.95 * 0.9 / 256), rel=1e-6)


def test_sign_of_the_top_offset():
    assert array_parameters(array_readings(offset=0.5e-3))["top_offset_mv"] == pytest.approx(0.5)


def test_missing_or_bad_reading_fails():
    figures = array_readings()
    del figures["top_0_3"]
    with pytest.raises(MeasurementError):
        array_parameters(figures)
    figures = array_readings()
    figures["vcm_held"] = math.nan
    with pytest.raises(MeasurementError):
        array_parameters(figures)


def test_top_that_rises_with_input_fails():
    with pytest.raises(MeasurementError):
        array_parameters(array_readings(gain=-0.95))


def test_line_fit_known_answer_and_residual():
    slope, intercept, residual = line_fit([(0.0, 1.0), (1.0, 3.0), (2.0, 5.5)])
    assert slope == pytest.approx(2.25)
    assert intercept == pytest.approx(0.916667, abs=1e-6)
    assert residual == pytest.approx(0.166667, abs=1e-6)
    with pytest.raises(MeasurementError):
        line_fit([(1.0, 1.0), (1.0, 2.0)])


# ---------------------------------------------------------------- divider
def divider_table(path, gain=0.6, vref_pin=0.8995):
    lines = [" v-sweep  v(vcell)  v(vin)  v(vref)"]
    for step in range(141):
        cell = 0.05 + 0.01 * step
        lines.append(f" {cell:.4f} {cell:.6f} {gain * cell:.9f} {vref_pin:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_divider_gain_and_droop(tmp_path):
    found = divider_parameters(divider_table(tmp_path / "sweep.txt"), 0.9)
    assert found["divider_gain"] == pytest.approx(0.6, abs=1e-9)
    assert found["vref_droop_mv"] == pytest.approx(0.5)
    assert found["divider_residual_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_divider_of_wrong_ratio_is_seen(tmp_path):
    found = divider_parameters(divider_table(tmp_path / "sweep.txt", gain=0.5), 0.9)
    assert found["divider_gain"] == pytest.approx(0.5, abs=1e-9)


def test_divider_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider_parameters(tmp_path / "absent.txt", 0.9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep v(vcell) v(vin) v(vref)\n 0.1 0.1 x 0.9\n 0.2 0.2 0.12 0.9\n")
    with pytest.raises(MeasurementError):
        divider_parameters(garbled, 0.9)
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep v(vcell) v(vin)\n 0.1 0.1 0.06\n 0.2 0.2 0.12\n")
    with pytest.raises(MeasurementError):
        divider_parameters(short, 0.9)


# ---------------------------------------------------------------- logs and files
def test_figures_of_reads_meas_and_echo_lines():
    text = "top_0_0             =  4.750608e-01\noffset_mv = -0.5\nnoise = n/a\nplain line\n"
    assert figures_of(text) == {"top_0_0": pytest.approx(0.4750608), "offset_mv": -0.5}


def test_schematic_array_is_refused(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt cap_dac top plate7\nXC7_01 top plate7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends\n")
    with pytest.raises(MeasurementError):
        check_extracted(schematic)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt cap_dac top plate7\nX2 top plate7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n"
                         "Cw0 top plate7 2e-15\nCw1 top 0 3e-15\n.ends\n")
    assert check_extracted(extracted) == pytest.approx(5e-15)


def test_parameter_file_round_trip(tmp_path):
    values = {"divider_gain": 0.6, "sampling_gain": 0.95, "top_offset_mv": -0.3, "cmp_offset_mv": 0.1,
              "cmp_noise_uv": 150.0, "vref": 0.9, "vcm": 0.9, "vref_droop_mv": 0.45}
    values |= {f"weight{bit}": weight for bit, weight in enumerate(NOMINAL)}
    values |= {trim_shift_name(code): -0.4 * code for code in TRIM_CODES}
    path = tmp_path / "model_params.txt"
    path.write_text("\n".join(parameter_lines(values)) + "\n")
    assert read_parameters(path) == pytest.approx(values)
    path.write_text("weight7 = 128\nweight6 64\n")
    with pytest.raises(MeasurementError):
        read_parameters(path)


def test_parameter_file_needs_every_trim_shift():
    values = {"divider_gain": 0.6, "sampling_gain": 0.95, "top_offset_mv": -0.3, "cmp_offset_mv": 0.1,
              "cmp_noise_uv": 150.0, "vref": 0.9, "vcm": 0.9, "vref_droop_mv": 0.45}
    values |= {f"weight{bit}": weight for bit, weight in enumerate(NOMINAL)}
    values |= {trim_shift_name(code): -0.4 * code for code in TRIM_CODES if code != 7}
    with pytest.raises(MeasurementError, match="trim_shift_plus7_mv"):
        parameter_lines(values)


# ---------------------------------------------------------------- trim step table
def test_trim_names():
    assert [trim_shift_name(code) for code in (-15, -1, 0, 1, 15)] == [
        "trim_shift_minus15_mv", "trim_shift_minus1_mv", "trim_shift_0_mv", "trim_shift_plus1_mv",
        "trim_shift_plus15_mv"]
    assert [trim_bench_name(code) for code in (-15, 0, 15)] == ["offset_m15_mv", "offset_0_mv", "offset_p15_mv"]
    assert len(set(trim_shift_name(code) for code in TRIM_CODES)) == 31


def test_trim_shifts_from_the_step_log():
    # offsets of 0.1 - 0.4 x code, so a positive code lowers the threshold
    shifts, steps = trim_parameters(figures_of((CASES / "trim_step.log").read_text()))
    assert len(shifts) == 31
    assert shifts["trim_shift_0_mv"] == 0.0
    assert shifts["trim_shift_plus1_mv"] == pytest.approx(-0.4)
    assert shifts["trim_shift_plus15_mv"] == pytest.approx(-6.0)
    assert shifts["trim_shift_minus15_mv"] == pytest.approx(6.0)
    assert steps == {"step_min_mv": 0.4, "step_max_mv": 0.4, "wrong_sign_steps": 0.0, "range_up_mv": 6.0,
                     "range_down_mv": 6.0, "minus_zero_mv": 0.0}


@pytest.mark.parametrize("change", [("offset_p7_mv = -2.7000\n", ""),
                                    ("offset_p7_mv = -2.7000", "offset_p7_mv = -2.7.0"),
                                    ("offset_m3_mv = 1.3000", "offset_m3_mv = nan"),
                                    ("offset_0_mv = 0.1000", "offset_0_mv = failed"),
                                    ("step_max_mv = 0.4000\n", "")])
def test_garbled_or_missing_trim_figure_fails(change):
    text = (CASES / "trim_step.log").read_text()
    assert change[0] in text
    with pytest.raises(MeasurementError):
        trim_parameters(figures_of(text.replace(change[0], change[1])))
