# ---------------------------------------------------------------------------
# tests/test_oscillation.py  oscillator figures of synthetic transients
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import Plot

F = 54.321e9
STEP = 0.2e-12
STOP = 3.5e-9
T = np.arange(0, STOP, STEP)

ENABLE = 0.3e-9
RAMP = 30e-12
HALF = ENABLE + RAMP / 2
TAU = 40e-12
TAIL = 0.3
KICK = HALF     # the kick at the enable's 50 % point
KICK_WIDTH = 5e-12
AMPLITUDE = 0.35
SIGMA = 2e10
FIRST = 1e-6
COMMON = 1.0
POWER = 12e-3

NAMES = ("time", "vout", "vtank", "tail", "kick", "v(en)", "v(outp)",
         "v(outn)", "power")


def growth(start, final=AMPLITUDE, first=FIRST):
    """Amplitude limited as A^2 is logistic, zero before start."""
    k = (final / first) ** 2 - 1
    after = np.clip(T - start, 0, None)
    amplitude = final / np.sqrt(1 + k * np.exp(-2 * SIGMA * after))
    return np.where(T > start, amplitude, 0.0)


def ninety(final=AMPLITUDE, first=FIRST):
    k = (final / first) ** 2 - 1
    return np.log(k / (1 / 0.81 - 1)) / (2 * SIGMA)


def vectors(enable=ENABLE, kick=None, step=0.4e-3, seed=0.0, tail=TAIL,
            rise=0.0):
    """One record: tail follows en, the kick steps the tank, vout grows.
    The kick comes at the enable's 50 % point unless kick says when."""
    half = enable + RAMP / 2
    kick = half if kick is None else kick
    en = 1.2 * np.clip((T - enable) / RAMP, 0, 1)

    # tail, ripple at 2f
    on = 1 - np.exp(-np.clip(T - half, 0, None) / TAU)
    ripple = 1 + 0.1 * np.sin(2 * np.pi * 2 * F * T)

    # kick and its tank step
    front = np.clip((T - kick) / rise, 0, 1) if rise else (T >= kick)
    pulse = np.where(T < kick + KICK_WIDTH, 6e-6 * front, 0.0)
    charge = step * np.clip((T - kick) / KICK_WIDTH, 0, 1)

    # tank and output
    phase = 2 * np.pi * F * (T - kick)
    early = np.where(T > half, seed * np.sin(2 * np.pi * F * (T - half)), 0.0)
    vtank = np.where(T < kick, early, charge + 1.5 * growth(kick) * np.sin(phase))
    vout = growth(kick) * np.sin(phase)
    return {
        "time": T, "vout": vout, "vtank": vtank,
        "tail": tail * on * ripple, "kick": pulse, "v(en)": en,
        "v(outp)": COMMON + vout / 2, "v(outn)": COMMON - vout / 2,
        "power": np.where(T > half, POWER, 0.0),
    }


def plot(record):
    return Plot("Transient Analysis", "real", record)


# known record

def test_known_record_gives_its_figures():
    result = analyse(plot(vectors()))
    half = ENABLE + RAMP / 2
    assert result.f_ghz == pytest.approx(F / 1e9, rel=5e-4)
    assert result.swing_mvpp == pytest.approx(2 * AMPLITUDE * 1e3, rel=1e-3)
    assert result.startup_ns == pytest.approx((KICK + ninety() - half) * 1e9,
                                              abs=3e-3)
    assert result.power_mw == pytest.approx(POWER * 1e3, rel=1e-9)
    assert result.tail90_ns == pytest.approx(TAU * np.log(10) * 1e9, abs=3e-3)
    assert result.kick_ns == pytest.approx((KICK - STEP / 2 - half) * 1e9,
                                           abs=1e-4)
    assert result.kick_mv == pytest.approx(0.4, rel=1e-2)
    assert result.prekick_mv == pytest.approx(0.0, abs=1e-3)
    assert result.sink_vds_min_mv == pytest.approx((COMMON - AMPLITUDE / 2) * 1e3,
                                                   rel=1e-4)


def test_times_count_from_the_enable():
    base = analyse(plot(vectors()))
    later = analyse(plot(vectors(enable=ENABLE + 0.1e-9)))
    assert later.tail90_ns == pytest.approx(base.tail90_ns, abs=1e-3)
    assert later.kick_ns == pytest.approx(base.kick_ns, abs=1e-4)
    assert later.startup_ns == pytest.approx(base.startup_ns, abs=1e-3)
    kicked_late = analyse(plot(vectors(kick=HALF + 15e-12)))
    assert kicked_late.startup_ns == pytest.approx(base.startup_ns + 0.015, abs=1e-3)


def test_swing_sink_and_power_over_the_last_window():
    record = vectors()
    dip = (T > 0.9e-9) & (T < 1.1e-9)
    record["v(outp)"] = np.where(dip, 0.2, record["v(outp)"])
    record["power"] = np.where(dip, 0.1, record["power"])
    record["vout"] = np.where(dip, 2.0, record["vout"])
    result = analyse(plot(record))
    assert result.sink_vds_min_mv == pytest.approx(825.0, rel=1e-4)
    assert result.power_mw == pytest.approx(12.0, rel=1e-9)
    assert result.swing_mvpp == pytest.approx(700.0, rel=1e-3)


@pytest.mark.parametrize("lower", ["v(outp)", "v(outn)"])
def test_sink_is_the_lower_output(lower):
    record = vectors()
    record[lower] = record[lower] - 0.05
    result = analyse(plot(record))
    assert result.sink_vds_min_mv == pytest.approx(775.0, rel=1e-4)


# kick

@pytest.mark.parametrize("offset", [30e-12, -30e-12, 0.5e-9])
def test_kick_away_from_the_enable_fails(offset):
    with pytest.raises(MeasureError, match="not at the enable"):
        analyse(plot(vectors(kick=HALF + offset)))


def test_kick_within_the_enables_edge_passes():
    result = analyse(plot(vectors(kick=HALF + 15e-12)))
    assert result.kick_ns == pytest.approx(0.015 - STEP / 2 * 1e9, abs=1e-4)


@pytest.mark.parametrize("step", [1.2e-3, -1.2e-3])
def test_quiet_tank_kick_over_one_millivolt_fails(step):
    with pytest.raises(MeasureError, match="over 1 mV"):
        analyse(plot(vectors(step=step)))


@pytest.mark.parametrize("step", [0.8e-3, -0.8e-3])
def test_quiet_tank_kick_under_one_millivolt_passes(step):
    result = analyse(plot(vectors(step=step)))
    assert result.kick_mv == pytest.approx(0.8, rel=1e-2)


def test_seeded_tank_reports_prekick_not_kick():
    result = analyse(plot(vectors(kick=HALF + 15e-12, step=3e-3, seed=2e-3)))
    assert result.prekick_mv == pytest.approx(2.0, rel=1e-2)
    assert result.kick_mv > 1.0


def test_prekick_window_ends_at_the_kicks_first_rise():
    # the tank charges from the kick's first rise, 1 ps before its 50 % point
    result = analyse(plot(vectors(rise=2e-12)))
    assert result.prekick_mv == 0.0
    assert result.kick_mv == pytest.approx(0.4, rel=0.01)


def test_kick_flowing_from_the_start_fails():
    record = vectors()
    record["kick"][0] = 6e-6
    with pytest.raises(MeasureError, match="first sample"):
        analyse(plot(record))


def test_tank_below_quiet_level_still_checks_kick():
    with pytest.raises(MeasureError, match="over 1 mV"):
        analyse(plot(vectors(kick=HALF + 15e-12, step=1.5e-3, seed=0.03e-3)))


def test_no_kick_fails():
    record = vectors()
    record["kick"] = np.zeros_like(T)
    with pytest.raises(MeasureError, match="no kick"):
        analyse(plot(record))


# tail and oscillation

@pytest.mark.parametrize("tail", [0.0, -TAIL])
def test_tail_that_never_turns_on_fails(tail):
    with pytest.raises(MeasureError, match="never turned on"):
        analyse(plot(vectors(tail=tail)))


def test_decaying_oscillation_fails():
    record = vectors()
    fade = np.exp(-np.clip(T - 2e-9, 0, None) / 3e-9)
    record["vout"] = record["vout"] * fade
    with pytest.raises(MeasureError, match="decaying"):
        analyse(plot(record))


def test_dead_output_fails():
    record = vectors()
    record["vout"] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        analyse(plot(record))


# missing and garbled input

@pytest.mark.parametrize("name", NAMES)
def test_missing_vector_fails(name):
    record = vectors()
    del record[name]
    with pytest.raises(MeasureError, match="no vector"):
        analyse(plot(record))


@pytest.mark.parametrize("name", ["vout", "tail", "kick", "v(en)"])
def test_nan_in_a_timed_vector_fails(name):
    record = vectors()
    record[name] = record[name].copy()
    record[name][-1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        analyse(plot(record))


@pytest.mark.parametrize("name", ["vtank", "v(outp)", "v(outn)", "power"])
def test_nan_in_an_unchecked_vector_fails(name):
    record = vectors()
    record[name] = record[name].copy()
    record[name][(T > KICK - 5e-12) & (T < KICK + 5e-12)] = np.nan
    record[name][-1000] = np.nan
    with pytest.raises(MeasureError):
        analyse(plot(record))


@pytest.mark.parametrize("name", ["vout", "v(en)", "kick", "vtank", "tail",
                                  "v(outp)", "v(outn)", "power"])
def test_short_vector_fails(name):
    record = vectors()
    record[name] = record[name][:-1]
    with pytest.raises(MeasureError):
        analyse(plot(record))


def test_run_from_unconverged_operating_point_fails():
    record = vectors()
    for name in ("v(outp)", "v(outn)"):
        record[name] = record[name].copy()
        record[name][:100] = np.linspace(0, COMMON, 100)
    with pytest.raises(MeasureError, match="operating point"):
        analyse(plot(record))



def test_frequency_is_that_of_the_last_window():
    # the frequency settles 2 % up with a 0.3 ns time constant after the
    # kick; over the last 1 ns it is within 0.01 % of its final value
    record = vectors()
    chirp = 1 + 0.02 * (1 - np.exp(-np.clip(T - KICK, 0, None) / 0.3e-9))
    phase = 2 * np.pi * F * np.cumsum(chirp) * STEP
    vout = growth(KICK) * np.sin(phase)
    record.update({"vout": vout, "v(outp)": COMMON + vout / 2,
                   "v(outn)": COMMON - vout / 2})
    result = analyse(plot(record))
    assert result.f_ghz == pytest.approx(F * 1.02 / 1e9, rel=2e-4)
