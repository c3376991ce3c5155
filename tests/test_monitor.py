# ---------------------------------------------------------------------------
# test_monitor.py    reference reset monitor on known sequences
# ---------------------------------------------------------------------------
from monitor import Monitor, bor_code, por_code, threshold_code


def run(monitor, codes):
    return [int(monitor.step(code)) for code in codes]


def test_threshold_codes():
    assert por_code(5) == 137 and bor_code(1) == 155
    assert por_code(0) == 119 and por_code(15) == 171 and bor_code(0) == 150
    assert threshold_code(782.4) == 134


def test_first_code_only_loads_straps():
    # POR 1000 mV with a 760 mV cell must never release
    assert run(Monitor(171, 150, 32), [129] * 40) == [0] * 40
    assert run(Monitor(119, 150, 1), [129, 129]) == [0, 1]


def test_bor_arming_kept_across_release():
    # POR 800, BOR 910, N = 1: 905 mV browns out, 915 mV releases, 905 mV again asserts
    states = run(Monitor(137, 155, 1), [0, 156, 156, 154, 156, 154])
    assert states == [0, 1, 1, 0, 1, 0]


def test_por_above_bor_does_not_cycle():
    # POR 1000, BOR 880, N = 1: a code at 950 mV after release must hold
    assert run(Monitor(171, 150, 1), [0, 171, 162, 162, 162]) == [0, 1, 1, 1, 1]


def test_no_toggling_at_the_bor_code():
    monitor = Monitor(137, 155, 1)
    run(monitor, [0, 156, 156, 154])
    assert run(monitor, [155, 154] * 6) == [0] * 12


def test_single_high_code_does_not_arm():
    monitor = Monitor(137, 155, 4)
    assert run(monitor, [0] + [151] * 4) == [0, 0, 0, 0, 1]
    assert run(monitor, [155] + [151] * 6) == [1] * 7


def test_power_up_at_911_mv_stays_released():
    assert run(Monitor(137, 155, 4), [0] + [155] * 12)[-8:] == [1] * 8


def test_pot_codes_do_not_count():
    monitor = Monitor(137, 155, 1)
    assert [int(monitor.step(200, channel)) for channel in (1, 1, 1)] == [0, 0, 0]
    assert int(monitor.step(200, 0)) == 1
