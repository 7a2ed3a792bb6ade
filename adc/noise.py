import math
import os
import sys
from pathlib import Path

SPECTRUM_FILE = "noise_spectrum.txt"
SAMPLE_SPACING = 1.8e-6         # reset sample to signal sample, seconds
MIN_POINTS = 20
GAUSS_LEGENDRE = [(-0.8611363115940526, 0.3478548451374538), (-0.3399810435848563, 0.6521451548624461),
                  (0.3399810435848563, 0.6521451548624461), (0.8611363115940526, 0.3478548451374538)]


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequency, output noise density and the FD and COL gains from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum; the noise deck did not write it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6:
            raise NoiseError(f"{path}:{number}: expected 6 columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}:{number}: value not finite")
        frequency = values[0]
        if values[2] != frequency or values[4] != frequency:
            raise NoiseError(f"{path}:{number}: the three frequency columns differ")
        if frequency <= 0 or min(values[1], values[3], values[5]) <= 0:
            raise NoiseError(f"{path}:{number}: frequency, noise and gains must be positive")
        rows.append((frequency, values[1], values[3], values[5]))
    if len(rows) < MIN_POINTS:
        raise NoiseError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    for previous, row in zip(rows, rows[1:]):
        if row[0] <= previous[0]:
            raise NoiseError(f"{path}: frequencies do not rise at {row[0]:g} Hz")
    return rows


def cds_integral(frequencies, values, spacing):
    """Integral of a piecewise-linear density times |2 sin(pi f T)|^2.

    Segments shorter than a sixth of a weight period use 4-point Gauss-Legendre, since the
    closed form loses its digits there. Longer segments use the closed form.
    """
    omega = 2 * math.pi * spacing
    total = 0.0
    for (f0, y0), (f1, y1) in zip(zip(frequencies, values), zip(frequencies[1:], values[1:])):
        width = f1 - f0
        slope = (y1 - y0) / width
        if omega * width <= 1:
            middle = (f0 + f1) / 2
            for node, weight in GAUSS_LEGENDRE:
                f = middle + node * width / 2
                total += weight * width / 2 * (y0 + slope * (f - f0)) * 4 * math.sin(omega * f / 2) ** 2
        else:
            cosine = (y1 * math.sin(omega * f1) - y0 * math.sin(omega * f0)) / omega \
                + slope * (math.cos(omega * f1) - math.cos(omega * f0)) / omega ** 2
            total += (y0 + y1) * width - 2 * cosine
    return total


def plain_integral(frequencies, values):
    return sum((f1 - f0) * (y0 + y1) / 2
               for (f0, y0), (f1, y1) in zip(zip(frequencies, values), zip(frequencies[1:], values[1:])))


def bandwidth(frequencies, gains):
    """Highest frequency at which the gain is still 3 dB under its peak, interpolated in log f."""
    peak = max(gains)
    level = peak / math.sqrt(2)
    top = max(index for index, gain in enumerate(gains) if gain == peak)
    for index in range(top, len(gains) - 1):
        if gains[index + 1] < level <= gains[index]:
            f0, f1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
            fraction = (gains[index] - level) / (gains[index] - gains[index + 1])
            return math.exp(f0 + fraction * (f1 - f0))
    raise NoiseError("the gain does not fall 3 dB within the swept band")


def cds_noise(rows, spacing=SAMPLE_SPACING):
    """Noise of one CDS pair referred to FD, in V^2, split into its white and flicker parts.

    The input-referred density is the output density over the FD gain. Its lowest value in
    the passband is the white floor, which CDS doubles over the noise bandwidth of the
    FD-to-output path. The excess over the floor is weighted by |2 sin(pi f T)|^2 and counts
    as flicker below the frequency of the floor and as white above it.
    """
    frequencies = [row[0] for row in rows]
    output = [row[1] for row in rows]
    gains = [row[2] for row in rows]
    peak = max(gains)
    band = [(gain / peak) ** 2 for gain in gains]
    density = [(noise / gain) ** 2 for noise, gain in zip(output, gains)]

    edge = bandwidth(frequencies, gains)
    passband = [index for index, f in enumerate(frequencies) if f <= edge]
    floor_index = min(passband, key=lambda index: density[index])
    floor = density[floor_index]

    noise_bandwidth = plain_integral(frequencies, band)
    excess = [max(value - floor, 0.0) * weight for value, weight in zip(density, band)]
    low = floor_index + 1
    flicker = cds_integral(frequencies[:low], excess[:low], spacing)
    white = 2 * floor * noise_bandwidth + cds_integral(frequencies[floor_index:], excess[floor_index:], spacing)
    return {
        "white": white,
        "flicker": flicker,
        "floor": floor,
        "noise_bandwidth": noise_bandwidth,
        "fd_bandwidth": edge,
        "gain": peak,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("adc.noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        rows = read_spectrum(Path(folder) / SPECTRUM_FILE)
        result = cds_noise(rows)
        preamp = bandwidth([row[0] for row in rows], [row[3] for row in rows])
    except NoiseError as error:
        print(f"adc.noise: {error}", file=sys.stderr)
        return 1

    total = result["white"] + result["flicker"]
    print(f"input_noise_uv = {1e6 * math.sqrt(total):.2f}")
    print(f"white_noise_uv = {1e6 * math.sqrt(result['white']):.2f}")
    print(f"flicker_noise_uv = {1e6 * math.sqrt(result['flicker']):.2f}")
    print(f"flicker_share_pct = {100 * result['flicker'] / result['white']:.1f}")
    print(f"white_density_nv = {1e9 * math.sqrt(result['floor']):.1f}")
    print(f"noise_bandwidth_mhz = {1e-6 * result['noise_bandwidth']:.2f}")
    print(f"fd_bandwidth_mhz = {1e-6 * result['fd_bandwidth']:.2f}")
    print(f"preamp_bandwidth_mhz = {1e-6 * preamp:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
