import re
from pathlib import Path

import numpy as np
import pytest

from crumbcap.analysis import msbstep
from crumbcap.analysis.msbstep import StepError

CASES = Path(__file__).parent / "cases"
VDD = 3.3
HALF_LSB = VDD / 1024  # 3.2227 mV
STEP = 1.6
DELAY = 0.5e-9  # from the en_8 edge to the start of the step
TAU = 1e-9
EDGE_MIDDLE = msbstep.EDGE_START + msbstep.EDGE / 2  # 1.05 ns
TIME = np.arange(4201) * 5e-12  # 0 to 21 ns


def _waves(difference, sense=1):
    enable = np.interp(TIME, [0.0, msbstep.EDGE_START, msbstep.EDGE_START + msbstep.EDGE, 1.0], [0.0, 0.0, VDD, VDD])
    return {"time": TIME, "v(xp)": VDD / 2 + sense * difference / 2, "v(xn)": VDD / 2 - sense * difference / 2,
            "v(en_8)": enable}


def _settling(tau=TAU):
    start = EDGE_MIDDLE + DELAY
    return np.where(TIME > start, STEP * (1 - np.exp(-(TIME - start) / tau)), 0.0)


def _bump(peak, height, half_width=50e-12):
    return height * np.clip(1 - np.abs(TIME - peak) / half_width, 0.0, None)


# SETTLING
def test_exponential_step_matches_hand_values():
    """A 1.6 V step that settles with a 1 ns time constant 0.5 ns after the edge reads the hand settle time."""
    figures = msbstep.measure(_waves(_settling()), VDD)

    # 0.5 ns + 1 ns * ln(1.6 V / 3.2227 mV) = 0.5 ns + 6.2075 ns
    assert figures["settle_ps"] == pytest.approx(6707.5, abs=2)
    # 0.5 ns + 1 ns * ln 2 = 0.5 ns + 0.6931 ns
    assert figures["crossing_ps"] == pytest.approx(1193.1, abs=2)
    assert figures["step_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["xp_v"] == pytest.approx(2.45, abs=1e-6)
    assert figures["xn_v"] == pytest.approx(0.85, abs=1e-6)


@pytest.mark.parametrize("sense", [1, -1], ids=["above", "below"])
def test_late_ripple_just_outside_band_sets_settle_time(sense):
    """A ripple at 15 ns that leaves the band by 1 % of half an LSB moves the settle time to its falling side."""
    difference = _settling()
    final = difference[-1]
    peak = 15e-9
    offset = np.interp(peak, TIME, difference) - final
    figures = msbstep.measure(_waves(difference + sense * _bump(peak, 1.01 * HALF_LSB - sense * offset)), VDD)

    # 15 ns - 1.05 ns + 50 ps * 0.01 / 1.01
    assert figures["settle_ps"] == pytest.approx(13950.50, abs=0.1)


@pytest.mark.parametrize("sense", [1, -1], ids=["above", "below"])
def test_late_ripple_just_inside_band_is_ignored(sense):
    """A ripple at 15 ns that stays 1 % of half an LSB inside the band leaves the settle time alone."""
    difference = _settling()
    final = difference[-1]
    peak = 15e-9
    offset = np.interp(peak, TIME, difference) - final
    clean = msbstep.measure(_waves(difference), VDD)
    figures = msbstep.measure(_waves(difference + sense * _bump(peak, 0.99 * HALF_LSB - sense * offset)), VDD)

    assert figures["settle_ps"] == pytest.approx(clean["settle_ps"], abs=1e-6)


def test_falling_step_settles_as_rising_one():
    """With xn above xp the same step reads the same settle and crossing times and a negative step."""
    rising = msbstep.measure(_waves(_settling()), VDD)
    falling = msbstep.measure(_waves(_settling(), sense=-1), VDD)

    assert falling["settle_ps"] == pytest.approx(rising["settle_ps"], abs=1e-6)
    assert falling["crossing_ps"] == pytest.approx(rising["crossing_ps"], abs=1e-6)
    assert falling["step_v"] == pytest.approx(-1.6, abs=1e-6)
    assert (falling["xp_v"], falling["xn_v"]) == pytest.approx((rising["xn_v"], rising["xp_v"]), abs=1e-9)


# FAILURES
def _without(name):
    def change(waves):
        del waves[name]
        return waves
    return change


def _enable(levels):
    def change(waves):
        waves["v(en_8)"] = np.interp(waves["time"], [0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9, 5.1e-9, 1.0], levels)
        return waves
    return change


def _shortened(waves):
    kept = waves["time"] <= 15e-9
    return {name: vector[kept] for name, vector in waves.items()}


@pytest.mark.parametrize("change, message", [
    pytest.param(_enable([0.0] * 8), "en_8 crosses VDD/2 0 times", id="en_8 never rises"),
    pytest.param(_enable([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD]), "en_8 crosses VDD/2 2 times",
                 id="en_8 rises twice"),
    *[pytest.param(_without(name), f"vector {re.escape(name)} is missing", id=f"no {name}")
      for name in ("time", "v(xp)", "v(xn)", "v(en_8)")],
    pytest.param(_shortened, "the run ends at 15.000 ns", id="short run"),
])
def test_unusable_waveforms_raise(change, message):
    """A missing or doubled en_8 edge, a missing vector or a run that ends early raises StepError."""
    with pytest.raises(StepError, match=message):
        msbstep.measure(change(_waves(_settling())), VDD)


def test_unsettled_step_raises():
    """A step still moving at the end of the run (20 ns time constant) raises StepError."""
    with pytest.raises(StepError):
        msbstep.measure(_waves(_settling(tau=20e-9)), VDD)


# RUSAGE
def test_usage_reads_rusage_lines():
    """The rusage block of an ngspice run gives its four timing lines, and a text without them gives none."""
    text = (CASES / "msbstep_rusage.out").read_text()

    assert msbstep.usage(text) == {"Total analysis time": 16.2047, "Total elapsed time": 52.772,
                                   "Total iterations": 2768, "Transient timepoints": 1064}
    assert msbstep.usage("No. of Data Rows : 1064\nNote: Simulation executed from .control section\n") == {}
