import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.spectrum import bins, own_error, sfdr_dbc, spur_dbfs

PERIOD = 5e-9
N = 128
LEAD = 8
SIGNAL = 15
LSB = 1.6e-3


def quantized_tone(phase=0.0):
    k = np.arange(N)
    return np.round(127.5 + 127.5 * np.sin(2 * np.pi * SIGNAL * k / N + phase))


def held(codes, periods=LEAD + N + 1, rise=1e-12, points=16):
    values = LSB * codes[np.arange(periods) % N]
    edges = np.arange(periods) * PERIOD
    offsets = np.concatenate(([0, rise], np.arange(1, points) * PERIOD / points))
    t = (edges[:, None] + offsets).ravel()
    v = np.repeat(values, offsets.size)
    v[0::offsets.size] = np.concatenate(([values[0]], values[:-1]))
    return t, v


def tones(t, components):
    v = np.zeros_like(t)
    for bin_number, amplitude, phase in components:
        v += amplitude * np.sin(2 * np.pi * bin_number * t / (N * PERIOD) + phase)
    return v


def dense_time(periods=LEAD + N):
    return np.linspace(0, periods * PERIOD, periods * 64 + 1)


def sample_sfdr(codes):
    power = np.abs(np.fft.rfft(codes)) ** 2
    return 10 * np.log10(power[SIGNAL] / np.delete(power[1:N // 2 + 1], SIGNAL - 1).max())


def test_bins_give_amplitude_and_mean():
    t = dense_time()
    v = 0.05 + tones(t, [(SIGNAL, 0.1, 0.4), (40, 0.002, 1.0)])
    spectrum = bins(t, v, LEAD * PERIOD, PERIOD, N)

    assert spectrum.size == N // 2 + 1
    assert spectrum[0].real == pytest.approx(0.05, abs=1e-9)
    assert abs(spectrum[SIGNAL]) == pytest.approx(0.1, rel=1e-6)
    assert abs(spectrum[40]) == pytest.approx(0.002, rel=1e-4)


@pytest.mark.parametrize("levels, expected", [((-50, -60), 50), ((-60, -50), 50)])
def test_sfdr_takes_largest_spur(levels, expected):
    t = dense_time()
    v = 0.1 + tones(t, [(SIGNAL, 0.1, 0.0), (31, 0.1 * 10 ** (levels[0] / 20), 0.7),
                        (45, 0.1 * 10 ** (levels[1] / 20), 2.0)])
    assert sfdr_dbc(t, v, LEAD * PERIOD, PERIOD, N, SIGNAL) == pytest.approx(expected, abs=0.01)


def test_sfdr_includes_last_bin():
    t = dense_time()
    v = tones(t, [(SIGNAL, 0.1, 0.0), (N // 2, 0.1 * 10 ** (-47 / 20), 0.5)])
    assert sfdr_dbc(t, v, LEAD * PERIOD, PERIOD, N, SIGNAL) == pytest.approx(47, abs=0.01)


def test_hold_image_is_not_a_spur():
    codes = quantized_tone()
    t, v = held(codes)
    measured = sfdr_dbc(t, v, LEAD * PERIOD, PERIOD, N, SIGNAL)

    # the hold weights bin k by its own sinc droop at 64 points a period
    points = np.arange(64)
    droop = np.abs([np.exp(-2j * np.pi * k * points / (64 * N)).mean() for k in range(N // 2 + 1)])
    power = (np.abs(np.fft.rfft(codes)) * droop) ** 2
    expected = 10 * np.log10(power[SIGNAL] / np.delete(power[1:], SIGNAL - 1).max())
    assert measured == pytest.approx(expected, abs=0.02)
    assert measured == pytest.approx(sample_sfdr(codes), abs=2.5)
    assert measured > 55

    # the image is there, and only a search past bin N/2 would find it
    grid = LEAD * PERIOD + np.arange(64 * N) * PERIOD / 64
    raw = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    image = 20 * np.log10(raw[N - SIGNAL] / raw[SIGNAL])
    assert image == pytest.approx(-17.5, abs=0.2)


def test_spur_found_under_quantization():
    codes = quantized_tone()
    quiet_t, quiet_v = held(codes)
    quiet = bins(quiet_t, quiet_v, LEAD * PERIOD, PERIOD, N)
    full_scale = abs(quiet[SIGNAL])
    quantization_phase = np.angle(quiet[31])

    # the same tone played twice in one record, the spur only on the second
    shift = (LEAD + N) * PERIOD
    t = np.concatenate((quiet_t, quiet_t[1:] + shift + PERIOD))
    v = np.concatenate((quiet_v, quiet_v[1:]))
    second = t > shift
    v[second] += tones(t[second] - shift - PERIOD,
                       [(31, full_scale * 10 ** (-55 / 20), quantization_phase + np.pi / 2)])
    spur = spur_dbfs(t, v, t, v, LEAD * PERIOD, shift + PERIOD + LEAD * PERIOD, PERIOD, N, SIGNAL)
    assert spur == pytest.approx(-55, abs=0.1)

    # one spectrum alone reads the spur and the quantization together
    noisy = bins(t, v, shift + PERIOD + LEAD * PERIOD, PERIOD, N)
    assert 20 * np.log10(abs(noisy[31]) / full_scale) > -53


@pytest.mark.parametrize("levels", [(-52, -58), (-58, -52)])
def test_spur_takes_largest_difference(levels):
    t = dense_time()
    quiet = tones(t, [(SIGNAL, 0.1, 0.0)])
    noisy = quiet + tones(t, [(1, 0.1 * 10 ** (levels[0] / 20), 0.3),
                              (33, 0.1 * 10 ** (levels[1] / 20), 1.3)])
    spur = spur_dbfs(t, quiet, t, noisy, LEAD * PERIOD, LEAD * PERIOD, PERIOD, N, SIGNAL)
    assert spur == pytest.approx(-52, abs=0.01)


def test_spur_is_relative_to_quiet_tone():
    t = dense_time()
    quiet = tones(t, [(SIGNAL, 0.1, 0.0)])
    noisy = tones(t, [(SIGNAL, 0.09, 0.0), (16, 0.1 * 10 ** (-40 / 20), 0.0)]) + 0.02
    assert spur_dbfs(t, quiet, t, noisy, LEAD * PERIOD, LEAD * PERIOD, PERIOD, N,
                     SIGNAL) == pytest.approx(-40, abs=0.01)
    with pytest.raises(MeasurementError):
        spur_dbfs(t, quiet, t, quiet, LEAD * PERIOD, LEAD * PERIOD, PERIOD, N, SIGNAL)


def test_short_or_garbled_record_fails():
    t = dense_time()
    v = tones(t, [(SIGNAL, 0.1, 0.0), (20, 0.001, 0.0)])
    with pytest.raises(MeasurementError, match="periods"):
        sfdr_dbc(t, v, (LEAD - 1) * PERIOD, PERIOD, N, SIGNAL)
    with pytest.raises(MeasurementError, match="before the end"):
        sfdr_dbc(t[:-64], v[:-64], LEAD * PERIOD, PERIOD, N, SIGNAL)
    with pytest.raises(MeasurementError):
        sfdr_dbc(t, v, LEAD * PERIOD, PERIOD, N, N // 2 + 1)
    with pytest.raises(MeasurementError):
        sfdr_dbc(t, v[:-1], LEAD * PERIOD, PERIOD, N, SIGNAL)

    broken = v.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasurementError):
        sfdr_dbc(t, broken, LEAD * PERIOD, PERIOD, N, SIGNAL)


@pytest.mark.parametrize("offset", [np.pi / 2, np.pi])
def test_spur_beside_existing_harmonic(offset):
    # a -49 dBFS spur on a bin that already holds a -57 dBFS harmonic, in quadrature and
    # in opposition; a difference of magnitudes would read -52.4 and about -63 dBFS
    t = dense_time()
    harmonic = 0.1 * 10 ** (-57 / 20)
    quiet = tones(t, [(SIGNAL, 0.1, 0.0), (31, harmonic, 0.4)])
    noisy = quiet + tones(t, [(31, 0.1 * 10 ** (-49 / 20), 0.4 + offset)])
    spur = spur_dbfs(t, quiet, t, noisy, LEAD * PERIOD, LEAD * PERIOD, PERIOD, N, SIGNAL)
    assert spur == pytest.approx(-49, abs=0.01)

    quiet_bins = bins(t, quiet, LEAD * PERIOD, PERIOD, N)
    noisy_bins = bins(t, noisy, LEAD * PERIOD, PERIOD, N)
    magnitudes = abs(abs(noisy_bins[31]) - abs(quiet_bins[31])) / abs(quiet_bins[SIGNAL])
    assert 20 * np.log10(magnitudes) < -52


def test_joined_record_equals_the_whole():
    from dacmeas.spectrum import joined
    period, length, cycles = 5e-9, 128, 15
    start = 8 * period

    def tone(t):
        phase = 2 * np.pi * cycles * (t - start) / (length * period)
        return np.sin(phase) + 0.01 * np.sin(3 * phase)

    time = np.arange(0, start + length * period + period, period / 100)
    share = length // 4 * period
    local = np.arange(0, start + share + period, period / 100)
    parts = [(local, tone(local + index * share)) for index in range(4)]
    joined_time, joined_value = joined(parts, start, period, length)
    assert np.all(np.diff(joined_time) > 0)
    assert sfdr_dbc(joined_time, joined_value, start, period, length, cycles) == pytest.approx(
        sfdr_dbc(time, tone(time), start, period, length, cycles), abs=0.01)

    # the runs in the wrong order move the harmonic's share of the record
    swapped = [parts[1], parts[0], parts[2], parts[3]]
    assert sfdr_dbc(*joined(swapped, start, period, length), start, period, length, cycles) < 35

    # a run that stops short of its share, or a record that does not split evenly, must fail
    short = (local[local < start + share / 2], tone(local[local < start + share / 2]))
    with pytest.raises(MeasurementError):
        joined(parts[:3] + [short], start, period, length)
    with pytest.raises(MeasurementError):
        joined(parts[:3], start, period, length)


def stepped(levels, lead=LEAD):
    """Levels held over each period, repeated through the lead-in, sampled on the record's grid."""
    sequence = np.concatenate([levels[-lead:], levels, levels[:1]])
    t = np.arange(sequence.size * 64) * (PERIOD / 64)
    return t, np.repeat(sequence, 64)


def spur_levels(codes, spurs):
    k = np.arange(N)
    levels = LSB * codes
    fundamental = abs(np.fft.rfft(levels)[SIGNAL]) * 2 / N
    for bin_number, dbc, phase in spurs:
        levels = levels + fundamental * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_number * k / N + phase)
    return levels


def with_code_before(codes):
    return np.concatenate([codes[-1:], codes])


def test_own_error_of_the_fit_alone_is_below_the_floor():
    codes = quantized_tone(0.1)
    levels = 0.02 + LSB * (0.7 * codes + 0.3 * np.roll(codes, 1))
    error, _ = own_error(*stepped(levels), LEAD * PERIOD, PERIOD, with_code_before(codes), SIGNAL)
    assert error < -120


@pytest.mark.parametrize("spurs, expected", [
    ([(45, -70.0, 0.4), (31, -76.0, 1.3)], (45, -70.0)),
    ([(45, -76.0, 0.4), (31, -70.0, 1.3)], (31, -70.0)),
])
def test_own_error_finds_a_known_spur_in_both_orders(spurs, expected):
    codes = quantized_tone(0.1)
    levels = spur_levels(codes, spurs)
    error, error_bin = own_error(*stepped(levels), LEAD * PERIOD, PERIOD, with_code_before(codes), SIGNAL)
    assert error_bin == expected[0]
    assert error == pytest.approx(expected[1], abs=0.2)


def test_own_error_takes_out_a_delay_but_keeps_a_spur():
    codes = quantized_tone(0.1)
    levels = spur_levels(codes, [(45, -70.0, 0.4)])
    delayed = 0.6 * levels + 0.4 * np.roll(levels, 1)
    error, error_bin = own_error(*stepped(delayed), LEAD * PERIOD, PERIOD, with_code_before(codes), SIGNAL)
    assert error_bin == 45
    # the delay filters the spur as it filters the tone, by a little more at bin 45 than at bin 15
    filtered = abs(0.6 + 0.4 * np.exp(-2j * np.pi * 45 / N)) / abs(0.6 + 0.4 * np.exp(-2j * np.pi * SIGNAL / N))
    assert error == pytest.approx(-70.0 + 20 * np.log10(filtered), abs=0.2)


def test_own_error_fails_on_bad_codes_or_record():
    codes = quantized_tone(0.1)
    t, v = stepped(LSB * codes)
    with pytest.raises(MeasurementError):
        own_error(t, v, LEAD * PERIOD, PERIOD, codes, SIGNAL)
    with pytest.raises(MeasurementError):
        own_error(t, v, LEAD * PERIOD, PERIOD, with_code_before(np.full(N, 100.0)), SIGNAL)
    bad = with_code_before(codes)
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        own_error(t, v, LEAD * PERIOD, PERIOD, bad, SIGNAL)
    with pytest.raises(MeasurementError):
        own_error(t[: t.size // 2], v[: t.size // 2], LEAD * PERIOD, PERIOD, with_code_before(codes), SIGNAL)
