import numpy as np
import pytest

from arlem import sine
from arlem.report import MeasurementError
from cases.second_order import fitted_sndr_db, loop_bits, sine_bits

PERIODS = 8192
CYCLES = 9


def log(bits, vdd=1.8, unknown=0, drop_field=None, cpu=True, count=None, **changes):
    window = dict(periods=len(bits), settle=256, cycles=CYCLES, fullscale=1.02, fullscale_end=1.02,
                  vdd=vdd, vin_max=0.51, vin_min=-0.51, x1_max=0.5, x1_min=-0.52, x2_max=0.3,
                  x2_min=-0.31, vg_max=0.05, vg_min=-0.048, unknown=unknown)
    window.update(changes)
    if drop_field:
        del window[drop_field]
    lines = ["sine_window " + " ".join(f"{key}={value}" for key, value in window.items()),
             f"sine_count n={len(bits) if count is None else count}"]
    lines += [f"sine_bit n={k} v={vdd if b > 0 else 0.0}" for k, b in enumerate(bits)]
    lines[:0] = ["sine_early periods=100", "Transient analysis time = 160.5"] if cpu else []
    if cpu:
        lines += ["sine_done", "Transient analysis time = 7100.5"]
    return lines


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in sine.figures(lines))}


@pytest.fixture(scope="module")
def model():
    bits, _ = sine.model_bits(0.5, 256, PERIODS, CYCLES)
    return bits


def test_white_noise_known_answer():
    # 24 fixed seeds, so the 1.2 dB spread of one 25-bin estimate averages out
    readings = [sine.band_sndr(sine.white_reference(PERIODS, CYCLES, 70.0, seed), CYCLES)["sndr_db"]
                for seed in range(24)]
    assert np.mean(readings) == pytest.approx(70.0, abs=0.5)


def test_noise_under_the_lobe_is_put_back():
    # counting only the 25 free bins of 32 would read 10 log10(32/25) = 1.1 dB high
    readings = [sine.band_sndr(sine.white_reference(PERIODS, CYCLES, 70.0, seed), CYCLES)
                for seed in range(24)]
    assert readings[0]["counted"] == 25 and readings[0]["bins"] == 32
    assert np.mean([r["sndr_db"] for r in readings]) < 70.5


def test_second_order_loop_against_a_fitted_sine():
    # the reference removes the fitted tone and sums every band bin of the residue, so nothing is
    # put back. Filling the lobes from the band's mean instead of their neighbours would read about
    # 1 dB low on this steep noise.
    readings = []
    for phase in 0.8 * np.arange(8):
        bits = sine_bits(0.5, CYCLES, PERIODS, phase)
        reference, _ = fitted_sndr_db(bits, CYCLES, sine.hann, 1, 32)
        readings.append(sine.band_sndr(bits, CYCLES)["sndr_db"] - reference)
    assert np.mean(readings) == pytest.approx(0.0, abs=0.05)

    bits = sine_bits(0.5, 16 * CYCLES, 16 * PERIODS)
    reference, _ = fitted_sndr_db(bits, 16 * CYCLES, sine.hann, 1, 512)
    assert sine.band_sndr(bits, 16 * CYCLES)["sndr_db"] == pytest.approx(reference, abs=0.02)


def test_tone_next_to_the_dc_bins_reads_low_on_steep_noise():
    # 5 cycles in 4096 leave no free bin below the tone, so the seven bins under it and the dc bins
    # are filled from bins 8 and 9, and the ideal loop reads 0.8 dB low against the fitted reference
    readings = []
    for phase in 0.8 * np.arange(8):
        bits = sine_bits(0.5, 5, 4096, phase)
        reference, _ = fitted_sndr_db(bits, 5, sine.hann, 1, 16)
        readings.append(sine.band_sndr(bits, 5)["sndr_db"] - reference)
    assert np.mean(readings) == pytest.approx(-0.8, abs=0.3)


def test_tone_too_near_dc_or_band_edge_fails():
    samples = sine.white_reference(PERIODS, 4, 70.0)
    with pytest.raises(MeasurementError):
        sine.band_sndr(samples, 4)
    samples = sine.white_reference(PERIODS, 31, 70.0)
    with pytest.raises(MeasurementError):
        sine.band_sndr(samples, 31)


def test_harmonic_in_band_counts():
    n = np.arange(PERIODS)
    samples = 0.5 * np.sin(2 * np.pi * CYCLES * n / PERIODS)
    samples += 0.5e-3 * np.sin(2 * np.pi * 3 * CYCLES * n / PERIODS)
    samples += 1e-8 * np.random.default_rng(3).standard_normal(PERIODS)
    result = sine.band_sndr(samples, CYCLES)
    assert result["sndr_db"] == pytest.approx(60.0, abs=0.1)
    assert result["amplitude"] == pytest.approx(0.5, rel=1e-3)


def distorted(cycles, periods, hd2_dbc, hd3_dbc, settle=0, start=0.0):
    phase = 2 * np.pi * cycles * np.arange(-settle, periods) / periods + start
    return 0.5 * (np.sin(phase) + 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 1.0)
                  + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.4))


@pytest.mark.parametrize("cycles, periods", [(9, 8192), (5, 4096)])
def test_harmonics_known_answer(cycles, periods):
    # 1 uV rms of white noise puts about -140 dBc in a lobe
    samples = distorted(cycles, periods, -70.0, -80.0)
    samples += 1e-6 * np.random.default_rng(4).standard_normal(periods)
    result = sine.harmonics(samples, cycles)
    assert result[2] == pytest.approx(-70.0, abs=0.01)
    assert result[3] == pytest.approx(-80.0, abs=0.01)


@pytest.mark.parametrize("cycles, periods", [(9, 8192), (5, 4096)])
def test_harmonics_of_a_bitstream(cycles, periods):
    # the ideal loop's own lobes read -83 to -100 dBc at -6 dBFS on these records, so harmonics of
    # -60 and -65 dBc at its input come through within 0.6 dB
    for start in (0.0, 0.3, 0.6):
        bits = loop_bits(distorted(cycles, periods, -60.0, -65.0, settle=256, start=start))[256:]
        reading = sine.harmonics(bits, cycles)
        assert reading[2] == pytest.approx(-60.0, abs=0.6)
        assert reading[3] == pytest.approx(-65.0, abs=0.6)


def test_harmonics_fold_about_half_the_rate():
    # bin 1500 of 4096: the second lands on 3000 and folds to 1096, the third on 4500, i.e. 404
    samples = distorted(1500, 4096, -70.0, -80.0)
    assert sine.harmonic_bin(2, 1500, 4096) == 1096 and sine.harmonic_bin(3, 1500, 4096) == 404
    result = sine.harmonics(samples, 1500)
    assert result[2] == pytest.approx(-70.0, abs=0.01)
    assert result[3] == pytest.approx(-80.0, abs=0.01)


def test_harmonic_on_the_tones_lobe_fails():
    # the second of bin 1365 of 4096 folds to 1366, on the tone's own lobe
    with pytest.raises(MeasurementError):
        sine.harmonics(distorted(1365, 4096, -70.0, -80.0), 1365)
    with pytest.raises(MeasurementError):
        sine.harmonics(distorted(2, 4096, -70.0, -80.0), 2)


def test_short_window_of_the_ideal_loop_agrees_with_a_long_one(model):
    long_bits, _ = sine.model_bits(0.5, 256, 16 * PERIODS, 16 * CYCLES)
    short = sine.band_sndr(model, CYCLES)["sndr_db"]
    long = sine.band_sndr(long_bits, 16 * CYCLES)["sndr_db"]
    assert short == pytest.approx(long, abs=2.5)
    assert long > 80


def test_short_windows_over_sixteen_phases_agree_with_a_long_one():
    long_bits, _ = sine.model_bits(0.5, 256, 16 * PERIODS, 16 * CYCLES)
    long = sine.band_sndr(long_bits, 16 * CYCLES)["sndr_db"]
    readings = [sine.band_sndr(sine.model_bits(0.5, 256, PERIODS, CYCLES, phase=np.pi * k / 8)[0],
                               CYCLES)["sndr_db"] for k in range(16)]
    mean = -10 * np.log10(np.mean(10 ** (-np.array(readings) / 10)))
    assert mean == pytest.approx(long, abs=1.0)


def test_thermal_noise_adds_as_power():
    # 28.9 uV against a 0.51 V peak alone gives 81.9 dB; equal noise twice gives 3 dB less
    alone = sine.with_input_noise(0.0, 28.9e-6, 0.51)
    assert alone == pytest.approx(81.92, abs=0.01)
    both = sine.with_input_noise(10 ** (-alone / 10), 28.9e-6, 0.51)
    assert alone - both == pytest.approx(3.01, abs=0.01)


def test_figures_of_a_model_bitstream(model):
    result = values(log(model))
    assert result["sndr_db"] == pytest.approx(result["model_sndr_db"], abs=1e-9)
    assert result["amplitude_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert result["sndr_thermal_db"] < result["sndr_db"]
    assert result["hd2_dbc"] < -80 and result["hd3_dbc"] < -80
    assert result["reference_white_db"] == pytest.approx(80.0, abs=2.0)
    assert result["x1_peak_v"] == pytest.approx(0.52)
    assert result["cpu_s"] == pytest.approx(7100.5)
    assert result["cpu_s_per_period_early"] == pytest.approx(1.605)
    assert result["cpu_h_projected"] == pytest.approx(1.605 * (256 + PERIODS) / 3600, rel=1e-5)


def test_unknown_value_voids_the_run(model):
    with pytest.raises(MeasurementError):
        sine.figures(log(model, unknown=1))


@pytest.mark.parametrize("field", ["x1_max", "cycles", "vin_min", "fullscale"])
def test_missing_field_fails(model, field):
    with pytest.raises(MeasurementError):
        sine.figures(log(model, drop_field=field))


def test_garbled_or_missing_bits_fail(model):
    lines = log(model)
    del lines[100]
    with pytest.raises(MeasurementError):
        sine.figures(lines)
    lines = log(model)
    lines[100] = "sine_bit n=98 v=abc"
    with pytest.raises(MeasurementError):
        sine.figures(lines)
    with pytest.raises(MeasurementError):
        sine.figures(log(model, count=PERIODS - 1))


def test_bit_between_rails_fails(model):
    lines = log(model)
    lines[50] = "sine_bit n=48 v=0.9"
    with pytest.raises(MeasurementError):
        sine.figures(lines)


def test_missing_cpu_time_fails(model):
    with pytest.raises(MeasurementError):
        sine.figures(log(model, cpu=False))


def test_tone_at_another_bin_fails(model):
    with pytest.raises(MeasurementError):
        sine.figures(log(model, cycles=CYCLES + 4))


def test_drifting_full_scale_fails(model):
    with pytest.raises(MeasurementError):
        sine.figures(log(model, fullscale_end=1.03))


def write_raw(path, vectors):
    """An ngspice binary raw file of real vectors, time first."""
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def loop_record(periods=64, flipped=(), late=None, step=0.26, vdd=1.8):
    """Waveforms of a loop whose dac follows DOUT except in the periods in flipped."""
    period = 390.625e-9
    rng = np.random.default_rng(3)
    dout = rng.choice([-1.0, 1.0], periods)
    time = np.arange(0, periods * period, period / 512) + 20e-9
    index = np.floor((time - 0.3e-9) / period).astype(int)
    phase = time - 0.3e-9 - index * period
    strobe = np.where(phase < period / 2, vdd, 0.0)
    used = dout.copy()
    used[list(flipped)] *= -1
    vinput = 0.2 * np.sin(2 * np.pi * time / (periods * period))
    # x1 takes each period's input and dac charge as one step in the middle of its packets
    change = 0.25 * vinput[np.searchsorted(time, np.arange(periods) * period + period / 2)] - step * used
    x1 = np.concatenate([[0.0], np.cumsum(change)])[np.clip(index + (phase >= 3 * period / 8), 0, periods)]
    # DOUT is taken 48.8 ns after the strobe, BIT 3 ns after it
    held = np.clip(index - (phase < period / 8), 0, periods - 1)
    dout_volts = np.where(dout[held] > 0, vdd, 0.0)
    bit_index = np.clip(index - (phase < 3e-9), 0, periods - 1)
    bit = np.where(dout[bit_index] > 0, vdd, 0.0)
    if late is not None:
        k, lag = late
        window = (index == k) & (phase > lag)
        bit[window] = vdd - bit[window]
    return dict(time=time, **{"v(bit)": bit, "v(dout)": dout_volts, "v(strobe)": strobe}, x1=x1, vinput=vinput)


def decision_values(tmp_path, **record):
    path = tmp_path / "sine.raw"
    write_raw(path, loop_record(**record))
    return {name: float(value) for name, value in (line.split(" = ") for line in sine.decision_figures(path, 1.8))}


def test_decisions_of_a_clean_record(tmp_path):
    result = decision_values(tmp_path)
    assert result["dac_disagreements"] == 0
    assert result["bit_disagreements"] == 0
    assert result["dac_step_mv"] == pytest.approx(260.0, rel=1e-3)
    assert 2.5 < result["bit_edge_latest_ns"] < 4.0


def test_one_planted_flip_in_the_record_is_counted(tmp_path):
    assert decision_values(tmp_path, flipped=[30])["dac_disagreements"] == 1


def test_late_bit_edge_is_reported(tmp_path):
    result = decision_values(tmp_path, late=(20, 60e-9))
    assert result["bit_edge_latest_ns"] == pytest.approx(60.0, abs=1.0)
    assert result["bit_disagreements"] == 1


def test_record_without_dout_fails(tmp_path):
    record = loop_record()
    del record["v(dout)"]
    write_raw(tmp_path / "sine.raw", record)
    with pytest.raises(MeasurementError):
        sine.decision_figures(tmp_path / "sine.raw", 1.8)


def test_budget_waits_for_the_early_line_and_projects_it():
    assert sine.budget(["sine_window periods=4096"], 4352, 300) is None
    per_period, projected, fits = sine.budget(["sine_early periods=100", "Transient analysis time = 250"],
                                              4352, 300)
    assert per_period == pytest.approx(2.5)
    assert projected == pytest.approx(2.5 * 4352 / 60)
    assert fits
    assert not sine.budget(["sine_early periods=100", "Transient analysis time = 500"], 4352, 300)[2]


def test_watch_of_a_finished_run_without_the_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sine_done\nTransient analysis time = 10\n")
    assert sine.watch(log, 4352, 300, polls=1, interval_s=0) == 1
    assert sine.watch(tmp_path / "missing.log", 4352, 300, polls=2, interval_s=0) == 2


def test_watch_finds_the_log_by_pattern(tmp_path):
    folder = tmp_path / "spec" / "sine" / "tt_cycles_5.0_periods_4096.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("sine_early periods=100\nTransient analysis time = 200\n")
    assert sine.watch(tmp_path / "spec" / "sine" / "*" / "run.log", 4352, 300, polls=1, interval_s=0) == 0
