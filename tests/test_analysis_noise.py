import numpy as np
import pytest

from cartis.analysis import noise
from cartis.analysis.common import AnalysisError

DESIGN = {"z_source": 50.0, "sections": 3, "current_ratios": [1.0, 2 / 3, 4 / 3], "z_gate": 50.0,
          "gate_cutoff": 16e9, "r1": 250.0, "l1": 0.37e-9, "r2": 88.0, "c_block": 20e-12,
          "temperature": 290.0, "gamma": 1.0, "delta": 0.25, "gm_m1": 0.03, "cgs_m1": 330e-15,
          "gm_tier1": 0.025, "gm_tier2": 0.018, "cgs_tier2": 60e-15, "z_central": 40.0}
DEVICE = {"temperature": 290.0, "frequency": 8e9, "gamma": 1.0, "delta": 0.25, "gm": 0.03, "cgs": 330e-15}
GAIN = {"current_ratios": [1.0, 2 / 3, 4 / 3], "gm_tier1": 0.025, "gm_tier2": 0.018, "z_gate": 50.0,
        "z_central": 40.0, "z_output": 50.0}
SHARES = ("termination", "tier1_gate", "tier1_channel", "central_termination", "tier2_gate", "tier2_channel")


@pytest.mark.parametrize("frequencies", [[1e9, 8e9], [8e9, 1e9], [4e9, 1e9, 8e9], [8e9, 4e9, 1e9]])
def test_greatest_in_any_order(frequencies):
    single = {f: noise.noise_figure(dict(DESIGN, frequency=f)).nf_db for f in frequencies}
    result = noise.greatest_noise_figure(dict(DESIGN, frequencies=frequencies))
    assert result.frequency == max(single, key=single.get)
    assert result.nf_max_db == pytest.approx(max(single.values()), rel=1e-12)


def test_average_is_the_mean_in_db():
    grid = np.linspace(1e9, 8e9, 8).tolist()
    result = noise.average_noise_figure(dict(DESIGN, frequencies=grid))
    single = [noise.noise_figure(dict(DESIGN, frequency=f)).nf_db for f in grid]
    assert result.points == 8
    assert result.nf_avg_db == pytest.approx(np.mean(single), rel=1e-12)


def test_hot_circuit_against_a_290_k_source():
    cold = noise.noise_figure(dict(DESIGN, frequency=4e9))
    hot = noise.noise_figure(dict(DESIGN, frequency=4e9, temperature=358.15))
    for name in SHARES:
        assert getattr(hot, name) == pytest.approx(getattr(cold, name) * 358.15 / 290, rel=1e-12)
    assert hot.factor - 1 == pytest.approx((cold.factor - 1) * 358.15 / 290, rel=1e-12)


def test_matched_line_and_quiet_devices_leave_the_termination_share():
    # a 50 ohm end on an ideal line at low frequency takes half the available power, so its share is
    # the ratio of the powers it and the source deliver to the taps, close to 1 for a short line
    quiet = dict(DESIGN, r1=1e-9, r2=50.0, l1=1e-18, c_block=1.0, gamma=0.0, delta=0.0, z_central=1e12,
                 frequency=1e6)
    result = noise.noise_figure(quiet)
    assert result.tier1_channel == 0 and result.tier1_gate == 0 and result.tier2_gate == 0
    assert result.termination == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("name, good, bad, message", [
    ("z_source", 1e-6, 0.0, "must be above 0"),
    ("z_gate", 1e-6, 0.0, "must be above 0"),
    ("gate_cutoff", 9.0000001e9, 0.0, "must be above 0"),
    ("r1", 1e-9, 0.0, "must be above 0"),
    ("r2", 0.0, -1e-9, "must be at least 0"),
    ("l1", 1e-18, 0.0, "must be above 0"),
    ("c_block", 20e-12, 19.999e-12, "must be at least 2e-11"),
    ("temperature", 1e-3, 0.0, "must be above 0"),
    ("gamma", 0.0, -1e-9, "must be at least 0"),
    ("delta", 0.0, -1e-9, "must be at least 0"),
    ("gm_m1", 1e-9, 0.0, "must be above 0"),
    ("cgs_m1", 0.0, -1e-18, "must be at least 0"),
    ("gm_tier1", 1e-9, 0.0, "must be above 0"),
    ("gm_tier2", 1e-9, 0.0, "must be above 0"),
    ("cgs_tier2", 0.0, -1e-18, "must be at least 0"),
    ("z_central", 1e-6, 0.0, "must be above 0"),
])
def test_limits(name, good, bad, message):
    inputs = dict(DESIGN, frequency=9e9)
    assert noise.noise_figure(dict(inputs, **{name: good})).factor >= 1
    with pytest.raises(AnalysisError, match=f"input {name} = {bad!r} {message}"):
        noise.noise_figure(dict(inputs, **{name: bad}))


def test_frequency_lies_inside_the_gate_line_band():
    assert noise.noise_figure(dict(DESIGN, frequency=15.999e9)).factor >= 1
    with pytest.raises(AnalysisError, match="input frequency = 16000000000.0 must be below"):
        noise.noise_figure(dict(DESIGN, frequency=16e9))
    with pytest.raises(AnalysisError, match="input frequency = 0.0 must be above 0"):
        noise.noise_figure(dict(DESIGN, frequency=0.0))


def test_grids():
    assert noise.average_noise_figure(dict(DESIGN, frequencies=[1e9, 2e9, 3e9])).points == 3
    with pytest.raises(AnalysisError, match="not a linear grid"):
        noise.average_noise_figure(dict(DESIGN, frequencies=[1e9, 2e9, 3.001e9]))
    with pytest.raises(AnalysisError, match="at least 2 points"):
        noise.average_noise_figure(dict(DESIGN, frequencies=[1e9]))
    with pytest.raises(AnalysisError, match="must lie above 0 and below gate_cutoff"):
        noise.greatest_noise_figure(dict(DESIGN, frequencies=[1e9, 16e9]))


def test_ratios_follow_the_sections():
    assert noise.noise_figure(dict(DESIGN, frequency=1e9, sections=1, current_ratios=[1.0])).factor > 1
    with pytest.raises(AnalysisError, match="input sections = 0.0 must be at least 1"):
        noise.noise_figure(dict(DESIGN, frequency=1e9, sections=0, current_ratios=[1.0]))
    with pytest.raises(AnalysisError, match="input current_ratios has 2 values, not 3"):
        noise.noise_figure(dict(DESIGN, frequency=1e9, current_ratios=[1.0, 2.0]))
    with pytest.raises(AnalysisError, match="input current_ratios must hold only positive values"):
        noise.noise_figure(dict(DESIGN, frequency=1e9, current_ratios=[1.0, 0.0, 2.0]))
    with pytest.raises(AnalysisError, match="input sections = 2.5 must be a whole number"):
        noise.noise_figure(dict(DESIGN, frequency=1e9, sections=2.5))


@pytest.mark.parametrize("name", sorted(DESIGN))
def test_missing_and_garbled(name):
    inputs = dict(DESIGN, frequency=1e9)
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        noise.noise_figure({key: value for key, value in inputs.items() if key != name})
    garbled = "1 GHz" if name != "current_ratios" else ["a", "b", "c"]
    with pytest.raises(AnalysisError, match=f"input {name} (= '1 GHz' is not a number|is not a list of numbers)"):
        noise.noise_figure(dict(inputs, **{name: garbled}))


@pytest.mark.parametrize("name", sorted(DEVICE))
def test_device_noise_missing_and_garbled(name):
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        noise.device_noise({key: value for key, value in DEVICE.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} = 'x' is not a number"):
        noise.device_noise(dict(DEVICE, **{name: "x"}))


def test_device_noise_limits():
    assert noise.device_noise(dict(DEVICE, frequency=0.0)).gate_current == 0
    with pytest.raises(AnalysisError, match="input frequency = -1.0 must be at least 0"):
        noise.device_noise(dict(DEVICE, frequency=-1.0))
    with pytest.raises(AnalysisError, match="input gm = 0.0 must be above 0"):
        noise.device_noise(dict(DEVICE, gm=0.0))


@pytest.mark.parametrize("name", sorted(GAIN))
def test_power_gain_missing_and_limits(name):
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        noise.power_gain({key: value for key, value in GAIN.items() if key != name})
    if name != "current_ratios":
        assert noise.power_gain(dict(GAIN, **{name: 1e-9})).gt > 0
        with pytest.raises(AnalysisError, match=f"input {name} = 0.0 must be above 0"):
            noise.power_gain(dict(GAIN, **{name: 0.0}))
