"""Tone and in-band SNDR of a GLOBAND bitstream.

The IF at 6 MHz lies in the second Nyquist zone of the 8 MHz clock, so it appears at
-fs/4 in the bitstream and its spectrum is inverted. We mix down with the sequence
1, j, -1, -j, which brings 6 MHz to DC and keeps the sign: 6.010 MHz lands at +10 kHz.
The tone is fitted at its known frequency under a Blackman-Harris weight, removed, and
the windowed residual gives the in-band noise and distortion.
"""

import argparse
import math
import sys

import numpy as np

CLOCK_HZ = 8e6
CENTRE_HZ = 6e6
BAND_HZ = 25e3  # half of the 50 kHz band


class BitstreamError(ValueError):
    pass


def blackman_harris(length):
    n = np.arange(length)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * n / length
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


def read_bits(path, expected):
    """Reads one decision a line (0/1 or -1/+1); anything else or a wrong count is an error."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise BitstreamError(f"cannot read bitstream {path}: {error}") from error
    bits = []
    for number, line in enumerate(lines, 1):
        if line in ("1", "+1"):
            bits.append(1.0)
        elif line in ("0", "-1"):
            bits.append(-1.0)
        else:
            raise BitstreamError(f"{path}:{number}: not a decision: {line!r}")
    if len(bits) != expected:
        raise BitstreamError(f"{path}: {len(bits)} decisions, expected {expected}")
    return np.array(bits)


def check_bits(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 16:
        raise BitstreamError(f"bitstream too short: {bits.size} decisions")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise BitstreamError("bitstream holds values other than +1 and -1")
    return bits


def baseband(bits, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ):
    """Mixes the IF alias at -fs/4 to DC. Only centre = 3 fs / 4 is supported."""
    if not math.isclose(centre_hz, 0.75 * clock_hz):
        raise ValueError("the mixer assumes the IF at three quarters of the clock")
    n = np.arange(len(bits))
    return bits * (1j ** n)


def fit_tone(bits, tone_hz, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ):
    """Weighted fit of the tone at its known frequency.

    Returns the real tone's peak amplitude (in units of the output's full scale) and its
    phase. A real tone a cos(...) leaves a/2 at +offset after mixing.
    """
    bits = check_bits(bits)
    x = baseband(bits, clock_hz, centre_hz)
    weight = blackman_harris(len(x))
    n = np.arange(len(x))
    carrier = np.exp(2j * np.pi * (tone_hz - centre_hz) / clock_hz * n)
    tone = np.sum(weight * x * np.conj(carrier)) / np.sum(weight)
    return 2 * abs(tone), float(np.angle(tone)), x - tone * carrier, weight


def sndr_db(bits, tone_hz, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ, band_hz=BAND_HZ):
    """Tone power over the in-band power of the windowed residual, in dB."""
    amplitude, _, residual, weight = fit_tone(bits, tone_hz, clock_hz, centre_hz)
    length = len(residual)
    spectrum = np.fft.fft(residual * weight)
    freqs = np.fft.fftfreq(length, 1 / clock_hz)
    band = np.abs(freqs) <= band_hz
    if np.count_nonzero(band) < 3:
        raise BitstreamError(f"{length} decisions give fewer than three bins in the band")
    noise = np.sum(np.abs(spectrum[band]) ** 2) / (length * np.sum(weight ** 2))
    signal = (amplitude / 2) ** 2
    return 10 * math.log10(signal / noise), amplitude


def tone_gain_db(bits, tone_hz, input_dbfs, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ):
    """Fitted output tone against the input level, both in full-scale units."""
    amplitude, *_ = fit_tone(bits, tone_hz, clock_hz, centre_hz)
    return 20 * math.log10(amplitude) - input_dbfs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bits", help="file with one decision a line")
    parser.add_argument("--count", type=int, required=True, help="decisions expected in the file")
    parser.add_argument("--skip", type=int, default=0, help="decisions dropped at the start")
    parser.add_argument("--tone", type=float, required=True, help="input tone in Hz")
    parser.add_argument("--dbfs", type=float, required=True, help="input level in dBFS")
    parser.add_argument("--gain-clocks", type=int, default=128, help="record length of the tone-gain fit")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)
    try:
        bits = read_bits(args.bits, args.count)[args.skip:]
        sndr, _ = sndr_db(bits, args.tone)
        gain = tone_gain_db(bits[:args.gain_clocks], args.tone, args.dbfs)
    except (BitstreamError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.prefix}sndr_db = {sndr:.3f}")
    print(f"{args.prefix}tone_gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
