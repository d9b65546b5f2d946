import sys


def nulling_resistor(cells, cell="ota1"):
    inside = False
    for line in open(cells):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1] == "rppd" and set(nodes[:2]) == {"x1", "zp"}:
                return words[0]
    return None


def raw_values(path):
    lines = open(path).read().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    first = lines.index("Values:") + 1
    numbers = " ".join(lines[first:]).split()[1:count + 1]
    return {name: float(number.split(",")[0]) for name, number in zip(names, numbers)}


def main(argv):
    # the rppd from x1 to zp, whatever the extraction named it
    cells, noise_raw, out_raw, instance = argv
    device = nulling_resistor(cells)
    density = -1.0
    if device is not None:
        density = raw_values(noise_raw).get(f"onoise_n.{instance}.{device}.nr1", -1.0)
    print(f"nulling resistor {instance}.{device}")

    # a density of -1 fails the bench's check
    with open(out_raw, "w") as out:
        out.write("Title: nulling resistor\nDate: -\nPlotname: nulling resistor\nFlags: real\n")
        out.write("No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\trz_density\tvoltage\n")
        out.write(f"Values:\n 0\t{density:.9e}\n")


if __name__ == "__main__":
    main(sys.argv[1:5])
