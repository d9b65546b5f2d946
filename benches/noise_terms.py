"""OTA noise terms of the noise bench from ngspice device summaries.

Each noise run of the bench (pts_per_summary = 1) leaves a spectral plot with every
noise generator's density. A device's own density is the vector that is not one of
its generators (a generator is another vector's name followed by _suffix). A term
sums in power the devices under the given instance prefixes (ota1 and its bias), so
the P2 switches, counted in the computed kT/C term, are left out, and integrates the
sum over frequency with ngspice's rule, a power law between points. The same rule on
the run's total density must give ngspice's own onoise_total within 1 %, or the term
fails. (ngspice's integrated plot also lists each device, but on this circuit those
add to many times the total, so the integral is taken here.)

A one-point spectral plot of the summing node is summed the same way and its largest
devices printed, to name what makes the summing-node floor.

    noise_terms.py OUT FLOOR INBAND INBAND_INT HELD HELD_INT LOW HIGH PREFIX...

writes inband_ota (the chosen devices over the in-band run), held_ota_low and
held_ota_high (the chosen devices of the held run to LOW and HIGH Hz) and
held_all_high (every device to HIGH); all -1 on a fault.
"""
import math
import struct
import sys


class RawError(Exception):
    pass


def read_raw(path):
    """Names and per-point values of a real ngspice raw file, ascii or binary."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}")
    marker = next((m for m in (b"Values:\n", b"Binary:\n") if m in data), None)
    if marker is None:
        raise RawError(f"{path}: no Values or Binary section")
    head, body = data.split(marker, 1)
    lines = head.decode(errors="replace").splitlines()
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        flags = next(line.split(":")[1].strip() for line in lines if line.startswith("Flags:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise RawError(f"{path}: header not understood ({error})")
    if flags != "real":
        raise RawError(f"{path}: flags '{flags}', not real")
    if marker == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise RawError(f"{path}: {len(body)} bytes for {count} x {points} values")
        numbers = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    else:
        words = body.decode(errors="replace").split()
        if len(words) != points * (count + 1):
            raise RawError(f"{path}: {len(words)} words for {count} x {points} values")
        numbers = []
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise RawError(f"{path}: point {point} garbled")
            try:
                numbers.extend(float(word) for word in row[1:])
            except ValueError as error:
                raise RawError(f"{path}: {error}")
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = [numbers[point * count + index] for point in range(points)]
    return vectors


def device_totals(vectors):
    """Each device's own density: the onoise_ vectors that are not a generator."""
    names = {name for name in vectors if name.startswith("onoise_")
             and not name.startswith("onoise_total") and name != "onoise_spectrum"}

    def generator(name):
        cut = name.rfind("_")
        while cut > len("onoise_"):
            if name[:cut] in names:
                return True
            cut = name.rfind("_", 0, cut)
        return False

    return {name[len("onoise_"):]: vectors[name] for name in names if not generator(name)}


def under(device, prefixes):
    """A device under one of the instance prefixes, as n.xo1.xm5.model or r.xo1.r3."""
    parts = device.split(".")
    if len(parts[0]) == 1:
        parts = parts[1:]
    return len(parts) > 1 and parts[0] in prefixes


def integrate(frequency, density, upper):
    """rms of a density in V/rtHz from the first point to upper, a power law in each
    interval as in ngspice's noise integral."""
    if upper > frequency[-1] * (1 + 1e-9) or upper <= frequency[0]:
        raise RawError(f"upper frequency {upper:g} outside {frequency[0]:g} to {frequency[-1]:g}")
    total = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        if f1 >= upper * (1 - 1e-9):
            break
        s1, s2 = density[index - 1] ** 2, density[index] ** 2
        if f2 > upper:
            # the law of this interval, cut at upper
            if s1 > 0 and s2 > 0:
                s2 = s1 * (s2 / s1) ** (math.log(upper / f1) / math.log(f2 / f1))
            else:
                s2 = s1 + (s2 - s1) * (upper - f1) / (f2 - f1)
            f2 = upper
        if s1 > 0 and s2 > 0 and abs(math.log(s2 / s1)) > 1e-12:
            exponent = math.log(s2 / s1) / math.log(f2 / f1)
            if abs(exponent + 1) < 1e-9:
                total += s1 * f1 * math.log(f2 / f1)
            else:
                total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
        else:
            total += (s1 + s2) / 2 * (f2 - f1)
    return math.sqrt(total)


def power_sum(devices, names, points):
    return [math.sqrt(sum(devices[name][point] ** 2 for name in names)) for point in range(points)]


def band_terms(spectrum, integrated, prefixes, uppers):
    """rms of the chosen devices and of all devices to each upper frequency."""
    vectors = read_raw(spectrum)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise RawError(f"{spectrum}: not a noise spectrum")
    frequency = vectors["frequency"]
    ngspice_total = read_raw(integrated).get("onoise_total")
    if ngspice_total is None:
        raise RawError(f"{integrated}: no onoise_total")
    own_total = integrate(frequency, vectors["onoise_spectrum"], frequency[-1])
    if abs(own_total / ngspice_total[0] - 1) > 0.01:
        raise RawError(f"{spectrum}: integral {own_total:.4e} against ngspice's {ngspice_total[0]:.4e}")
    devices = device_totals(vectors)
    chosen = [name for name in devices if under(name, prefixes)]
    if not chosen:
        raise RawError(f"{spectrum}: no device under {' '.join(prefixes)}")
    chosen_density = power_sum(devices, chosen, len(frequency))
    all_density = power_sum(devices, list(devices), len(frequency))
    terms = {upper: (integrate(frequency, chosen_density, upper),
                     integrate(frequency, all_density, upper)) for upper in uppers}
    terms["whole"] = (integrate(frequency, chosen_density, frequency[-1]),
                      integrate(frequency, all_density, frequency[-1]))
    return terms


def floor_report(path, shown=6):
    """The one-point density, and its largest devices with their share of the power."""
    vectors = read_raw(path)
    devices = device_totals(vectors)
    if not devices or "onoise_spectrum" not in vectors:
        raise RawError(f"{path}: no device summary")
    total = vectors["onoise_spectrum"][0]
    ranked = sorted(devices.items(), key=lambda item: -item[1][0])[:shown]
    return total, [(name, 100 * value[0] ** 2 / total ** 2) for name, value in ranked]


def write_raw(path, values):
    with open(path, "w") as out:
        out.write("Title: noise terms\nDate: -\nPlotname: noise terms\nFlags: real\n")
        out.write(f"No. Variables: {len(values)}\nNo. Points: 1\nVariables:\n")
        for index, name in enumerate(values):
            out.write(f"\t{index}\t{name}\tvoltage\n")
        out.write("Values:\n 0")
        for value in values.values():
            out.write(f"\t{value:.9e}\n")


def main(argv):
    if len(argv) < 9:
        print("error: noise_terms.py OUT FLOOR INBAND INBAND_INT HELD HELD_INT LOW HIGH PREFIX...")
        return 1
    out, floor, inband, inband_int, held, held_int = argv[:6]
    names = ("inband_ota", "held_ota_low", "held_ota_high", "held_all_high")
    values = dict.fromkeys(names, -1.0)
    try:
        low, high, prefixes = float(argv[6]), float(argv[7]), argv[8:]
        inband_terms = band_terms(inband, inband_int, prefixes, [])
        values["inband_ota"] = inband_terms["whole"][0]
        held_terms = band_terms(held, held_int, prefixes, [low, high])
        values["held_ota_low"] = held_terms[low][0]
        values["held_ota_high"], values["held_all_high"] = held_terms[high]
        total, ranked = floor_report(floor)
        print(f"summing-node density {total:.3e} V/rtHz in {floor}, largest devices:")
        for name, share in ranked:
            print(f"  {name} {share:.1f} %")
    except (RawError, ValueError) as error:
        print(f"error: noise terms not found: {error}")
        values = dict.fromkeys(names, -1.0)
    write_raw(out, values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
