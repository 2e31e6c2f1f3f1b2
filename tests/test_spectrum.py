import subprocess
import sys

import numpy as np
import pytest

import spectrum
from conftest import ROOT
from mapping import prototype_modulator

TONE = 6.010e6


def bits_of(amplitude, tone=TONE, clocks=4096 + 32, phase=0.0):
    return prototype_modulator(clocks, amplitude, tone, phase=phase)[32:]


def test_known_tone_lands_in_its_bin_above_the_centre():
    # 6.010 MHz is 10 kHz above the IF, so after mixing it must sit at +10 kHz, not -10 kHz
    bits = bits_of(0.5)
    x = spectrum.baseband(bits) * spectrum.blackman_harris(len(bits))
    spec = np.abs(np.fft.fft(x))
    freqs = np.fft.fftfreq(len(bits), 1 / spectrum.CLOCK_HZ)
    near = np.abs(freqs) < 30e3
    peak = freqs[near][np.argmax(spec[near])]
    assert peak == pytest.approx(10e3, abs=spectrum.CLOCK_HZ / len(bits))


def test_fitted_amplitude_of_a_known_tone():
    amplitude, *_ = spectrum.fit_tone(bits_of(0.5), TONE)
    assert amplitude == pytest.approx(0.5, rel=0.01)


def test_factor_of_two_in_level_is_seen():
    low, *_ = spectrum.fit_tone(bits_of(0.25), TONE)
    high, *_ = spectrum.fit_tone(bits_of(0.5), TONE)
    assert 20 * np.log10(high / low) == pytest.approx(6.02, abs=0.2)


def test_tone_on_the_mirror_side_is_not_taken():
    # an inverted spectrum (tone at 5.990 MHz) leaves almost nothing at +10 kHz
    amplitude, *_ = spectrum.fit_tone(bits_of(0.5, tone=5.990e6), TONE)
    assert amplitude < 0.01


def test_inverted_bitstream_keeps_level_and_flips_phase():
    bits = bits_of(0.5)
    a1, p1, *_ = spectrum.fit_tone(bits, TONE)
    a2, p2, *_ = spectrum.fit_tone(-bits, TONE)
    assert a1 == pytest.approx(a2)
    assert abs(np.angle(np.exp(1j * (p1 - p2)))) == pytest.approx(np.pi, abs=1e-6)


def test_sndr_of_the_ideal_prototype():
    # One 2^15-clock record reads anywhere from 72 to 77 dB with the tone's phase, so we hold
    # the mean over 16 phases to the prototype's 75.4 dB. Twice the noise power reads 72.4.
    readings = [spectrum.sndr_db(bits_of(0.5, clocks=2 ** 15 + 32, phase=2 * np.pi * k / 16), TONE)[0]
                for k in range(16)]
    assert np.mean(readings) == pytest.approx(75.4, abs=0.5)


def test_sndr_falls_with_level():
    high, _ = spectrum.sndr_db(bits_of(0.5), TONE)
    low, _ = spectrum.sndr_db(bits_of(0.05), TONE)
    assert high - low > 12


def test_tone_gain_fit_repeats_over_seeds():
    rng = np.random.default_rng(7)
    gains = []
    for _ in range(40):
        start = rng.uniform(-1, 1, 4)
        phase = rng.uniform(0, 2 * np.pi)
        bits = prototype_modulator(160, 0.5, TONE, start=start, phase=phase)[32:]
        gains.append(spectrum.tone_gain_db(bits, TONE, -6.0))
    assert np.std(gains) < 0.1
    assert abs(np.mean(gains)) < 0.1


@pytest.mark.parametrize("bad", [[1.0, -1.0, 0.5] * 20, [1.0] * 8])
def test_garbled_or_short_arrays_are_refused(bad):
    with pytest.raises(spectrum.BitstreamError):
        spectrum.fit_tone(np.array(bad), TONE)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), *args],
                          capture_output=True, text=True)


def test_command_reads_a_whole_bitstream(tmp_path):
    bits = bits_of(0.5, clocks=1024 + 32)
    path = write(tmp_path / "bits.txt", ["1" if b > 0 else "0" for b in bits])
    run = cli(str(path), "--count", "1024", "--tone", str(TONE), "--dbfs", "-6")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["sndr_db"]) > 60
    assert abs(float(figures["tone_gain_db"])) < 0.5


def test_command_rejects_a_truncated_bitstream(tmp_path):
    bits = bits_of(0.5, clocks=1024 + 32)[:1000]
    path = write(tmp_path / "bits.txt", ["1" if b > 0 else "0" for b in bits])
    run = cli(str(path), "--count", "1024", "--tone", str(TONE), "--dbfs", "-6")
    assert run.returncode != 0
    assert "1000 decisions, expected 1024" in run.stderr
    assert "sndr_db" not in run.stdout


def test_command_rejects_a_garbled_line(tmp_path):
    lines = ["1", "0"] * 512
    lines[300] = "0.7"
    path = write(tmp_path / "bits.txt", lines)
    run = cli(str(path), "--count", "1024", "--tone", str(TONE), "--dbfs", "-6")
    assert run.returncode != 0
    assert ":301: not a decision" in run.stderr


def test_command_rejects_a_missing_file(tmp_path):
    run = cli(str(tmp_path / "none.txt"), "--count", "1024", "--tone", str(TONE), "--dbfs", "-6")
    assert run.returncode != 0
    assert "cannot read" in run.stderr
