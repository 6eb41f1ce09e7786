# ---------------------------------------------------------------------------
# test_trim.py    trim measurements against known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import trim


def test_window_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert trim.window_mean(time, value, 0.0, 2.0) == pytest.approx(1.0, rel=1e-6)
    assert trim.window_mean(time, value, 1.5, 2.5) == pytest.approx(2.0)


def test_window_outside_the_run_fails():
    with pytest.raises(trim.TrimError):
        trim.window_mean([0.0, 1.0], [0.0, 0.0], 0.5, 1.5)


def test_code_from_bits_msb_first():
    assert trim.code_from_bits([1.2, 0, 0, 0, 0, 0], 1.2) == 32
    assert trim.code_from_bits([0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert trim.code_from_bits([0, 1.2, 0, 1.2, 1.2, 0], 1.2) == 22


def test_undecided_or_missing_bits_fail():
    with pytest.raises(trim.TrimError):
        trim.code_from_bits([0.6, 0, 0, 0, 0, 0], 1.2)
    with pytest.raises(trim.TrimError):
        trim.code_from_bits([0, 0, 0], 1.2)


def test_model_code_with_falling_offset():
    # 2.5 mV a code, falling, 20 mV at code 32: zero at code 40
    offsets = {code: 0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.linear_model(offsets) == pytest.approx((0.020, -0.0025))
    assert trim.model_code(offsets) == 40


def test_model_code_sign_of_offset():
    offsets = {code: -0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.model_code(offsets) == 24


def test_model_code_clamps_to_the_range():
    assert trim.model_code({16: 0.5, 32: 0.45, 48: 0.4}) == 63
    assert trim.model_code({16: -0.4, 32: -0.45, 48: -0.5}) == 0


def test_flat_or_short_model_fails():
    with pytest.raises(trim.TrimError):
        trim.model_code({32: 0.01})
    with pytest.raises(trim.TrimError):
        trim.model_code({16: 0.01, 32: 0.01, 48: 0.01})


def test_residual_in_codes_keeps_its_sign():
    # 2.5 mV a code, falling
    offsets = {code: 0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.residual_codes(0.001, offsets) == pytest.approx(0.4)
    assert trim.residual_codes(-0.001, offsets) == pytest.approx(-0.4)
    rising = {code: -0.020 + 0.005 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.residual_codes(0.001, rising) == pytest.approx(0.2)


def test_residual_of_a_garbled_offset_fails():
    offsets = {code: 0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    with pytest.raises(trim.TrimError):
        trim.residual_codes(float("nan"), offsets)
    with pytest.raises(trim.TrimError):
        trim.residual_codes(0.001, {32: 0.01})


# ---------------------------------------------------------------------------
# Null at the tester's temperature and the fused codes
# ---------------------------------------------------------------------------

# 4 mV a code, falling, null at 29.3 at 27 C; the drift moves the null up
# at -40 C and down at 95 C
def table(temperature):
    shift = {-40: 0.0030, 27: 0.0, 95: -0.0020}[temperature]
    return {code: shift + 0.0040 * (29.3 - code) for code in range(64)}


def test_straddle_of_a_falling_offset():
    offsets = {code: table(27)[code] for code in (28, 29, 30, 31)}
    assert trim.straddle(offsets) == (29, 30)
    assert trim.null_position(offsets, (29, 30)) == pytest.approx(29.3)


def test_straddle_of_a_rising_offset():
    offsets = {code: -table(27)[code] for code in (28, 29, 30, 31)}
    assert trim.straddle(offsets) == (29, 30)


def test_straddle_needs_adjacent_codes():
    offsets = {code: table(27)[code] for code in (16, 32, 48)}
    assert trim.straddle(offsets) is None


def test_straddle_at_an_exact_zero():
    assert trim.straddle({30: 0.004, 31: 0.0, 32: -0.004}) in ((30, 31), (31, 32))


def test_null_beyond_the_range_holds_the_end_code():
    assert trim.straddle({62: 0.008, 63: 0.004}) == (63, 63)
    assert trim.straddle({0: -0.004, 1: -0.008}) == (0, 0)
    assert trim.straddle({62: -0.004, 63: -0.008}) is None


def test_next_codes_reach_the_null_from_the_model_points():
    offsets = {code: table(27)[code] for code in trim.MODEL_CODES}
    assert trim.next_codes(offsets) == [29, 30]
    for _ in range(3):
        for code in trim.next_codes(offsets):
            offsets[code] = table(27)[code]
    assert trim.straddle(offsets) == (29, 30)
    assert trim.next_codes(offsets) == []


def test_next_codes_step_past_a_bent_fit():
    # the fit's null lies between codes already run, which do not straddle it
    assert trim.next_codes({30: 0.004, 31: 0.0001, 32: 0.0002}) == [33]
    assert trim.next_codes({30: -0.004, 31: -0.0001, 32: -0.0002}) == [33]
    assert trim.next_codes({30: 0.0002, 31: 0.0001, 32: 0.004}) == [29]


def held_table(pair):
    return {code: {temperature: table(temperature)[code] for temperature in (-40, 95)} for code in pair}


def test_fused_offset_takes_the_worst_of_both_codes_and_temperatures():
    # code 29 at -40 C gives +4.2 mV and code 30 at 95 C -4.8 mV; a signed
    # maximum, half or twice the value, or either pair of neighbours, would not
    held = held_table((29, 30))
    assert held[29][-40] == pytest.approx(0.0042)
    assert held[30][95] == pytest.approx(-0.0048)
    assert trim.fused_offset(held, (29, 30), (-40, 95)) == pytest.approx(0.0048)
    assert trim.fused_offset(held_table((28, 29)), (28, 29), (-40, 95)) == pytest.approx(0.0082)
    assert trim.fused_offset(held_table((30, 31)), (30, 31), (-40, 95)) == pytest.approx(0.0088)
    assert trim.fused_offset(held, (29,), (-40, 95)) == pytest.approx(0.0042)


@pytest.mark.parametrize("order", [(29, 30), (30, 29)])
def test_fused_offset_whichever_code_or_temperature_is_worse(order):
    for low, high in ((0.002, -0.005), (-0.005, 0.002)):
        held = {order[0]: {-40: low, 95: 0.001}, order[1]: {-40: 0.001, 95: high}}
        assert trim.fused_offset(held, order, (-40, 95)) == pytest.approx(0.005)
        held = {order[0]: {-40: 0.001, 95: low}, order[1]: {-40: high, 95: 0.001}}
        assert trim.fused_offset(held, order, (-40, 95)) == pytest.approx(0.005)


def test_fused_offset_of_missing_or_garbled_points_fails():
    held = held_table((29, 30))
    with pytest.raises(trim.TrimError):
        trim.fused_offset({29: held[29]}, (29, 30), (-40, 95))
    with pytest.raises(trim.TrimError):
        trim.fused_offset({29: held[29], 30: {-40: held[30][-40]}}, (29, 30), (-40, 95))
    held[30][95] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.fused_offset(held, (29, 30), (-40, 95))


def test_straddle_of_garbled_points_fails():
    with pytest.raises(trim.TrimError):
        trim.straddle({29: 0.001, 30: float("nan")})
    with pytest.raises(trim.TrimError):
        trim.straddle({29: 0.001, 64: -0.003})
    with pytest.raises(trim.TrimError):
        trim.straddle({30: 0.001})


# ---------------------------------------------------------------------------
# Operating point that starts the search
# ---------------------------------------------------------------------------

RAW = """Title: * trim points at typ, sample 1
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vccs)\tvoltage
\t1\tv(d5s)\tvoltage
\t2\tv(xdut.xcore.cp)\tvoltage
\t3\tv(n.xdut.xmt.nsg13_hv_nmos#bi)\tvoltage
\t4\tvcc#branch\tcurrent
Values:
 0\t2.5
\t1.2
\t1.75
\t0.3
\t-0.024
"""


def test_node_voltages_keep_circuit_nodes_only():
    assert trim.node_voltages(RAW, {"d5s"}) == {"vccs": 2.5, "xdut.xcore.cp": 1.75}


def test_node_voltages_of_the_last_point_of_a_sweep():
    sweep = RAW.replace("No. Points: 1", "No. Points: 2") + " 1\t2.6\n\t1.2\n\t1.8\n\t0.3\n\t-0.025\n"
    assert trim.node_voltages(sweep, {"d5s"}) == {"vccs": 2.6, "xdut.xcore.cp": 1.8}
    with pytest.raises(trim.TrimError):
        trim.node_voltages(sweep.replace("No. Points: 2", "No. Points: 3"))


def test_short_or_garbled_operating_point_fails():
    with pytest.raises(trim.TrimError):
        trim.node_voltages(RAW.replace("\t-0.024\n", ""))
    with pytest.raises(trim.TrimError):
        trim.node_voltages(RAW.replace("1.75", "1.75.0"))
    with pytest.raises(trim.TrimError):
        trim.node_voltages(RAW.replace("No. Variables: 5", ""))
    with pytest.raises(trim.TrimError):
        trim.node_voltages(RAW.replace("2.5", "nan").replace("1.75", "nan"))
