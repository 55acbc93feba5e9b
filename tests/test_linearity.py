import pytest

from crumbcap import files
from crumbcap.analysis import linearity, sar
from crumbcap.analysis.weights import Weights

IDEAL = [2.0 ** (k - 9) for k in range(9)]
CODES = 8


def _bridge_weights(order=lambda code: code, crossing=4.3, step=0.3):
    """Weights of a DAC whose sub array reads heavier by `step` LSB of step error a trim code, zero at
    `crossing`. order(code) is the physical setting that code selects."""
    lsb = sum(IDEAL) / 511
    p = []
    for code in range(CODES):
        error = -step * (order(code) - crossing)
        # the step error is W4 - (W3 + ... + W0) over one LSB, less one: scale the sub array to give it
        scale = (IDEAL[4] - (error + 1) * lsb) / sum(IDEAL[:4])
        p.append(tuple([value * scale for value in IDEAL[:4]] + IDEAL[4:]))
    return Weights(p=tuple(p), n=tuple(p), code=3, sub_bits=4)


def _reversed(code):
    return int(f"{code:03b}"[::-1], 2)


def _table(entries):
    """A table of AtCode from (code, dnl_lsb, subfs_err_lsb)."""
    ideal = sar.transfer(IDEAL, IDEAL)
    return {code: linearity.AtCode(code=code, transfer=ideal, dnl_lsb=dnl, inl_lsb=dnl, subfs_err_lsb=step)
            for code, dnl, step in entries}


# LIMITS
def test_limits_come_from_the_specification():
    assert linearity.limits() == (0.5, 0.25)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[[spec]\nname = ", "gives no dnl"),
    ('[[spec]]\nname = "dnl"\nmax = 0.5\n', "gives no dnl"),
    ('[[spec]]\nname = "dnl"\nmax = 0.5\n[[spec]]\nname = "subdac_step"\nmin = -0.2\nmax = 0.25\n', "not symmetric"),
    ('[[spec]]\nname = "dnl"\nmax = 0.5\n[[spec]]\nname = "subdac_step"\nmax = 0.25\n', "gives no dnl"),
    ('[[spec]]\nname = "dnl"\nmax = "half"\n[[spec]]\nname = "subdac_step"\nmin = -0.25\nmax = 0.25\n', "gives no dnl"),
])
def test_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.limits(path)


@pytest.mark.parametrize("dnl, passed", [(0.4999, 1), (0.5, 1), (0.5001, 0)])
def test_dnl_pass_at_the_limit(dnl, passed):
    table = _table([(0, dnl, 0.0), (1, 0.9, 0.0)])
    result = linearity.Result(table=table, trim_code=0, trim_monotonic=1, dnl_limit=0.5, step_limit=0.25)
    assert result.figures()["dnl_pass"] == passed


# THE SEARCH
def test_search_prefers_the_code_that_meets_both_limits():
    """Review C3: code 3 reads DNL 0.40 with step error 0.40 and code 4 DNL 0.51 with 0.09. Neither meets both,
    so the least DNL, code 3, is kept and its step error is reported with it. A code 5 that meets both is taken
    over code 3's lower DNL."""
    table = _table([(3, 0.40, 0.40), (4, 0.51, 0.09)])
    assert linearity.choose(table, 0.5, 0.25) == 3
    table = _table([(3, 0.40, 0.40), (4, 0.51, 0.09), (5, 0.45, 0.20)])
    assert linearity.choose(table, 0.5, 0.25) == 5


@pytest.mark.parametrize("step, chosen", [(0.2499, 0), (-0.2499, 0), (0.2501, 1), (-0.2501, 1)])
def test_search_at_the_step_limit(step, chosen):
    assert linearity.choose(_table([(0, 0.30, step), (1, 0.40, 0.10)]), 0.5, 0.25) == chosen


@pytest.mark.parametrize("dnl, chosen", [(0.4999, 0), (0.5001, 1)])
def test_search_at_the_dnl_limit(dnl, chosen):
    assert linearity.choose(_table([(0, dnl, 0.20), (1, 0.45, 0.30)]), 0.5, 0.25) == chosen


@pytest.mark.parametrize("entries, chosen", [
    ([(0, 0.20, 0.1), (1, 0.30, 0.1)], 0),
    ([(0, 0.30, 0.1), (1, 0.20, 0.1)], 1),
    ([(0, 0.90, 0.6), (1, 0.70, 0.6)], 1),
    ([(0, 0.70, 0.6), (1, 0.90, 0.6)], 0),
    ([(1, 0.20, 0.1), (0, 0.20, 0.1)], 0),
])
def test_search_takes_the_least_dnl_in_either_order(entries, chosen):
    assert linearity.choose(_table(entries), 0.5, 0.25) == chosen


# TRIM_MONOTONIC
def _errors(moves):
    errors = [1.0]
    for move in moves:
        errors.append(errors[-1] - move)
    return errors


def _around(ratio, step=0.3):
    """Seven moves with mean `step`, one of them `ratio` times it and the rest sharing what is left."""
    rest = (7 * step - ratio * step) / 6
    return [rest, rest, rest, ratio * step, rest, rest, rest]


@pytest.mark.parametrize("ratio, expected", [(0.49, 0), (0.51, 1), (1.99, 1), (2.01, 0)])
def test_trim_monotonic_at_the_band(ratio, expected):
    assert linearity.monotonic(_errors(_around(ratio))) == expected


def test_trim_monotonic_with_one_reversal():
    moves = [0.3] * 7
    moves[2] = -0.05
    assert linearity.monotonic(_errors(moves)) == 0


def test_trim_monotonic_either_sense():
    assert linearity.monotonic(_errors([0.3] * 7)) == 1
    assert linearity.monotonic(_errors([-0.3] * 7)) == 1
    assert linearity.monotonic([0.2] * 8) == 0


@pytest.mark.parametrize("errors", [[0.1], [], [0.1, float("nan"), 0.0]])
def test_trim_monotonic_needs_finite_errors(errors):
    with pytest.raises(linearity.LinearityError):
        linearity.monotonic(errors)


# WHOLE MEASUREMENT
def test_measure_picks_the_code_nearest_the_crossing():
    result = linearity.measure(_bridge_weights())
    figures = result.figures()
    assert figures["trim_code"] == 4 and figures["trim_monotonic"] == 1 and figures["dnl_pass"] == 1
    assert figures["subfs_err_lsb"] == pytest.approx(0.09, abs=0.01)
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(1.29, abs=0.02)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-3) and figures["offset"] == 0.0
    assert [result.table[code].subfs_err_lsb for code in range(CODES)] == pytest.approx(
        [-0.3 * (code - 4.3) for code in range(CODES)], abs=0.01)


def test_bit_reversed_trim_order_finds_the_same_setting():
    """With the trim bus reversed, code c selects the setting of c's bits read backwards. The search still lands
    on physical setting 4, as code 1, with the same figures, and trim_monotonic reads 0."""
    drawn, reversed_ = linearity.measure(_bridge_weights()), linearity.measure(_bridge_weights(_reversed))
    assert drawn.trim_code == 4 and reversed_.trim_code == 1
    assert reversed_.trim_monotonic == 0 and drawn.trim_monotonic == 1
    for name in ("dnl_lsb", "inl_lsb", "subfs_err_lsb", "gain"):
        assert reversed_.figures()[name] == drawn.figures()[name], name


def test_report_lists_the_nine_figures_first():
    lines = linearity.report(linearity.measure(_bridge_weights()))
    names = [line.split(" = ")[0] for line in lines[:9]]
    assert names == ["dnl_lsb", "dnl_pass", "inl_lsb", "subfs_err_lsb", "trim_code", "trim_monotonic",
                     "dnl_untrimmed_lsb", "gain", "offset"]
    assert "trim_code = 4" in lines and any(line.startswith("subfs_err_c0_lsb = 1.29") for line in lines)


def test_trim_codes_must_be_a_power_of_two():
    weights = _bridge_weights()
    with pytest.raises(linearity.LinearityError, match="power of two"):
        linearity.measure(Weights(p=weights.p[:3], n=weights.n[:3], code=0, sub_bits=4))


def test_nan_weight_fails_the_measurement():
    weights = _bridge_weights()
    broken = (weights.p[0][:8] + (float("nan"),),) + weights.p[1:]
    with pytest.raises(sar.SarError, match="bit 8 is nan"):
        linearity.measure(Weights(p=broken, n=weights.n, code=3, sub_bits=4))


def test_plot_writes_a_png(tmp_path):
    path = linearity.plot(linearity.measure(_bridge_weights()), tmp_path / "trim" / "dnl.png", "a test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert [item.name for item in path.parent.iterdir()] == ["dnl.png"]


def test_plot_into_a_file_fails_and_leaves_nothing(tmp_path):
    (tmp_path / "trim").write_text("a file where the folder should be\n")
    with pytest.raises(files.OutputError):
        linearity.plot(linearity.measure(_bridge_weights()), tmp_path / "trim" / "dnl.png", "a test")
    assert [item.name for item in tmp_path.iterdir()] == ["trim"]
