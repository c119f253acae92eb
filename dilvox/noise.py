"""Input-referred noise estimate and NEF of the chopped amplifier from frozen .noise runs."""

import argparse
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# The band of the specification and the width it uses for the NEF
BAND = (0.5, 100.0)
BANDWIDTH = BAND[1] - BAND[0]

# Half-width of the window that stands for "around the chopper frequency"
CHOPPER_HZ = 10e3
WINDOW_HZ = 1e3

# A frozen .op that lands in a wrong state shows as a gain far from 100 at 10 Hz.
MIDBAND_HZ = 10.0
MIDBAND_GAIN = (30.0, 300.0)

# Devices whose noise the choppers move to 10 kHz, by path inside the amplifier instance: the
# whole drawn core (modulator, OTA and first-stage CMFB) and the bias branches that feed it.
# The shared bias reference also feeds the second stage and the servo, so it is counted as
# unchopped, which is the pessimistic side.
CHOPPED = ("xcore.", "xbias.xsink_ota", "xbias.xsrc_ota", "xbias.xsrc_cmfb1")


class NoiseError(ValueError):
    """A noise file or figure that can't be used."""


def read_raw(path):
    """The real vectors of an ngspice ASCII raw file, by name in lower case."""
    try:
        text = open(path, encoding="ascii").read()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"can't read {path}: {error}") from None
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise NoiseError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise NoiseError(f"{path}: expected real data, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no readable variable or point count") from None
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header.partition("Variables:")[2] + "\n")
    if len(names) != count or count < 2 or points < 2:
        raise NoiseError(f"{path}: {len(names)} variable names for {count} variables, {points} points")
    words = body.split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    vectors = {name.lower(): [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise NoiseError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise NoiseError(f"{path}: {word!r} is not a number") from None
            if not math.isfinite(value) or value < 0 and name != "frequency":
                raise NoiseError(f"{path}: {name} has the value {value}")
            vectors[name.lower()].append(value)
    if vectors[names[0].lower()] != sorted(vectors[names[0].lower()]):
        raise NoiseError(f"{path}: frequencies are not in order")
    return vectors


def device_spectra(vectors):
    """Each device's output noise density, leaving out the parts that ngspice also lists."""
    spectra = {}
    for name, values in vectors.items():
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):]
            if re.search(r"\.msky130_fd_pr__\w+$", path):
                spectra[re.sub(r"\.msky130_fd_pr__\w+$", "", path)] = values
        elif name.startswith("onoise_") and name != "onoise_spectrum" and not re.search(r"_(1overf|thermal)$", name):
            spectra[re.sub(r"^onoise_(r\.)?", "", name)] = values
    if not spectra:
        raise NoiseError("no device contributions in the noise data")
    return spectra


def band_power(frequency, density, low, high):
    """The integral of density squared from low to high, taking each interval as a power law.

    A power law is exact for white and 1/f noise, which trapezoids on a log grid are not."""
    if not low < high:
        raise NoiseError(f"the band runs from {low} to {high} Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise NoiseError(f"the band {low} to {high} Hz is not inside the data, {frequency[0]} to {frequency[-1]} Hz")
    total = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        s1, s2 = density[index] ** 2, density[index + 1] ** 2
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (stop - start)
            continue
        # A device with next to no noise jitters by many decades between two points, so the
        # power law is taken relative to f1 and in logarithms, where f1 ** slope would overflow.
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(stop / start)
        else:
            base = math.log(s1 * f1)
            upper = math.exp(base + (slope + 1) * math.log(stop / f1))
            lower = math.exp(base + (slope + 1) * math.log(start / f1))
            total += (upper - lower) / (slope + 1)
    return total


def gain(vectors):
    """The magnitude of the transfer from the input source to the output, point by point."""
    try:
        output, referred = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    except KeyError as missing:
        raise NoiseError(f"the noise data has no {missing}") from None
    if any(value <= 0 for value in referred):
        raise NoiseError("the input-referred spectrum has a zero")
    return [out / ref for out, ref in zip(output, referred)]


def estimate(vectors, instance, source_resistors):
    """Chopped and unchopped parts of the input-referred noise over the band, in Vrms.

    Chopped devices count with their density around 10 kHz over the band's width. The others
    count with their baseband density integrated over the band, flicker included."""
    frequency = vectors.get("frequency")
    if not frequency:
        raise NoiseError("the noise data has no frequency")
    transfer = gain(vectors)
    midband = transfer[min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / MIDBAND_HZ)))]
    if not MIDBAND_GAIN[0] < midband < MIDBAND_GAIN[1]:
        raise NoiseError(f"the gain at {MIDBAND_HZ:g} Hz is {midband:.3g}, so the frozen circuit is not amplifying")
    chopped = unchopped = 0.0
    found = 0
    for device, density in device_spectra(vectors).items():
        referred = [value / magnitude for value, magnitude in zip(density, transfer)]
        inside = device[len(instance) + 1:] if device.startswith(instance + ".") else None
        if device in source_resistors or inside is not None and inside.startswith(CHOPPED):
            found += device in source_resistors
            window = band_power(frequency, referred, CHOPPER_HZ - WINDOW_HZ, CHOPPER_HZ + WINDOW_HZ)
            chopped += window / (2 * WINDOW_HZ) * BANDWIDTH
        elif inside is not None:
            unchopped += band_power(frequency, referred, *BAND)
    if found != len(source_resistors):
        raise NoiseError(f"the source resistors {', '.join(source_resistors)} are not all in the noise data")
    return math.sqrt(chopped), math.sqrt(unchopped)


def nef(noise_vrms, current_a, temperature_c):
    """NEF = Vni sqrt(Itot / (4kT UT B)) with B the band's width, as the specification defines it."""
    if noise_vrms <= 0 or current_a <= 0:
        raise NoiseError(f"NEF needs positive noise and current, not {noise_vrms} V and {current_a} A")
    kelvin = temperature_c + ZERO_CELSIUS
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    return noise_vrms * math.sqrt(current_a / (4 * BOLTZMANN * kelvin * thermal_voltage * BANDWIDTH))


def printed(log, name):
    """The last value that a log prints as 'name = number'."""
    try:
        text = open(log, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise NoiseError(f"can't read {log}: {error}") from None
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise NoiseError(f"{log} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise NoiseError(f"{log}: {name} = {found[-1]} is not a number") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="+", help="ASCII raw files of .noise, one for each frozen phase")
    parser.add_argument("--instance", default="xdut", help="the amplifier's instance in the bench")
    parser.add_argument("--source", action="append", default=[], help="a source resistor of the bench")
    parser.add_argument("--log", help="the bench's log, which prints itot_ua")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default: $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)
    try:
        temperature = options.temp if options.temp is not None else float(os.environ["SIGNOFF_TEMP"])
        current = printed(options.log, "itot_ua") * 1e-6 if options.log else None
        for path in options.raw:
            instance = options.instance
            chopped, unchopped = estimate(read_raw(path), instance, [name.lower() for name in options.source])
            total = math.hypot(chopped, unchopped)
            print(f"chopped_uvrms = {chopped * 1e6:.6g}")
            print(f"unchopped_uvrms = {unchopped * 1e6:.6g}")
            print(f"vni_uvrms = {total * 1e6:.6g}")
            if current is not None:
                print(f"nef = {nef(total, current, temperature):.6g}")
    except (NoiseError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
