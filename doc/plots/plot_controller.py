import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "ricta_ctrl.sv"

# READ-OUT
PERIOD_NS = 781.25
SUM_BITS = 20
WINDOW = 4
LIMIT_LOW = 20
LIMIT_HIGH = 24
Q_COUNTS = (5, 6, 4, 7, 3, 5, 6, 2)           # repeated from the start edge, one a cycle
BEFORE = 2                                    # cycles shown ahead of the start edge
AFTER = 3                                     # cycles shown after done falls

# q changes 100 ns after CLK rises as the quantizer output does. Host inputs change at the
# falling edge, half a period ahead of the rising edge that samples them.
BENCH = """\
`timescale 1ns / 1ps
module plot_tb;
  localparam real PERIOD = %(period)r;

  logic clk = 0, rst_n = 0, cfg_en = 0, cfg_in = 0, start = 0;
  logic [6:0] q = '0;
  logic sum_out, done, pass;
  logic [55:0] word = {16'd%(window)d, 20'd%(low)d, 20'd%(high)d};
  int counts [%(count_length)d] = '{%(counts)s};
  int n = 0;

  ricta_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    #100 q = 7'((1 << counts[n %% %(count_length)d]) - 1);
    n++;
  end

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (3) @(negedge clk);
    for (int bit_index = 55; bit_index >= 0; bit_index--) begin
      cfg_en = 1;
      cfg_in = word[bit_index];
      @(negedge clk);
    end
    cfg_en = 0;
    cfg_in = 0;
    $dumpfile("plot_tb.vcd");
    $dumpvars(0, clk, start, q, done, sum_out, pass);
    repeat (%(before)d) @(negedge clk);
    start = 1;
    n = 0;
    @(negedge clk);
    start = 0;
    repeat (%(tail)d) @(negedge clk);
    $finish;
  end
endmodule
"""


def bench_source():
    return BENCH % dict(period=PERIOD_NS, count_length=len(Q_COUNTS),
                        counts=", ".join(str(count) for count in Q_COUNTS),
                        window=WINDOW, low=LIMIT_LOW, high=LIMIT_HIGH,
                        before=BEFORE + 1, tail=WINDOW + SUM_BITS + AFTER + 1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit("plot_controller: %s is not on the PATH" % name)
    return path


def simulate(folder):
    """Compile and run the bench on the controller; returns the VCD text."""
    if not RTL.is_file():
        raise SystemExit("plot_controller: missing %s" % RTL)
    bench = folder / "plot_tb.sv"
    bench.write_text(bench_source())
    image = folder / "plot_tb.vvp"
    steps = ([tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(bench)],
             [tool("vvp"), "-n", str(image)])
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise SystemExit("plot_controller: %s failed (exit %d)\n%s"
                             % (Path(command[0]).name, result.returncode, result.stdout + result.stderr))
    vcd = folder / "plot_tb.vcd"
    if not vcd.is_file():
        raise SystemExit("plot_controller: vvp wrote no %s" % vcd.name)
    return vcd.read_text()


# VCD

def parse_vcd(text):
    """Value changes of every dumped signal as {name: [(time, value string), ...]}."""
    names = {}
    changes = {}
    now = 0
    tokens = iter(text.split())
    for token in tokens:
        if token == "$var":
            _, _, code, name = next(tokens), next(tokens), next(tokens), next(tokens)
            names[code] = name
            changes[name] = []
        elif token.startswith("$"):
            continue
        elif token.startswith("#"):
            now = int(token[1:])
        elif token[0] in "bBrR":
            code = next(tokens)
            if code in names:
                changes[names[code]].append((now, token[1:]))
        elif token[0] in "01xXzZ" and token[1:] in names:
            changes[names[token[1:]]].append((now, token[0]))
    return changes


def value_at(changes, time):
    value = None
    for when, level in changes:
        if when > time:
            break
        value = level
    return value


def as_int(value):
    return int(value, 2) if value is not None and set(value) <= set("01") else None


def rising_edges(changes):
    return [when for when, level in changes if level == "1" and when > 0]


def read_out(signals, period_ps):
    """Start edge, the q counts taken at F0 .. F(w-1), and the bits shifted out while done is high."""
    edges = rising_edges(signals["clk"])
    starts = [edge for edge in edges if value_at(signals["start"], edge - 1) == "1"]
    if len(starts) != 1:
        raise SystemExit("plot_controller: expected one start edge, found %d" % len(starts))
    start = starts[0]
    counted = []
    for k in range(WINDOW):
        falling = start + k * period_ps + period_ps // 2
        counted.append(bin(as_int(value_at(signals["q"], falling - 1)) or 0).count("1"))

    bits = []
    for edge in edges:
        if edge > start and value_at(signals["done"], edge + period_ps // 2) == "1":
            bits.append(value_at(signals["sum_out"], edge + period_ps // 2))
    return start, counted, bits


# FIGURE

def draw_bit(axis, changes, row, start, stop, scale):
    times, levels = [], []
    for when, level in changes:
        if when > stop:
            break
        times.append(max(when, start))
        levels.append(1 if level == "1" else 0)
    times.append(stop)
    levels.append(levels[-1])
    x = [(time - start) / scale for time in times]
    y = [row + 0.7 * level for level in levels]
    axis.step(x, y, where="post", lw=1.0, color="black")


def draw_counts(axis, changes, row, start, stop, scale):
    segments = []
    for index, (when, value) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else stop
        if min(end, stop) - max(when, start) > scale / 4:
            segments.append((max(when, start), min(end, stop), as_int(value)))
    for begin, end, value in segments:
        left, right = (begin - start) / scale, (end - start) / scale
        slant = min(0.08, (right - left) / 4)
        axis.plot([left, left + slant, right - slant, right, right - slant, left + slant, left],
                  [row + 0.35, row + 0.7, row + 0.7, row + 0.35, row, row, row + 0.35],
                  lw=0.8, color="black")
        if value is not None:
            axis.text((left + right) / 2, row + 0.35, str(bin(value).count("1")),
                      ha="center", va="center", fontsize=7)


def plot(signals, output):
    period_ps = round(PERIOD_NS * 1000)
    start, counted, bits = read_out(signals, period_ps)
    expected = format(sum(counted), "0%db" % SUM_BITS)
    if "".join(bits) != expected or len(bits) != SUM_BITS:
        raise SystemExit("plot_controller: read out %s, expected %s" % ("".join(b or "?" for b in bits), expected))
    passed = value_at(signals["pass"], start + (WINDOW + 1) * period_ps) == "1"
    if passed != (LIMIT_LOW <= sum(counted) <= LIMIT_HIGH):
        raise SystemExit("plot_controller: pass does not match the limits")

    begin = start - BEFORE * period_ps
    stop = start + (WINDOW + SUM_BITS + AFTER) * period_ps
    rows = [("clk", draw_bit), ("start", draw_bit), ("q count", draw_counts),
            ("done", draw_bit), ("sum_out", draw_bit), ("pass", draw_bit)]
    sources = {"q count": "q"}

    figure, axis = plt.subplots(figsize=(9, 3.4))
    for index, (name, draw) in enumerate(rows):
        row = len(rows) - 1 - index
        draw(axis, signals[sources.get(name, name)], row, begin, stop, period_ps)
        axis.text(-0.3, row + 0.35, name, ha="right", va="center", fontsize=8)

    # window and read-out
    window_left = BEFORE
    readout_left = BEFORE + WINDOW
    axis.axvspan(window_left, readout_left, color="green", alpha=0.10)
    axis.axvspan(readout_left, readout_left + SUM_BITS, color="orange", alpha=0.10)
    top = len(rows) - 0.1
    axis.text((window_left + readout_left) / 2, top, "window %d" % WINDOW, ha="center", fontsize=7)
    axis.text(readout_left + SUM_BITS / 2, top,
              "sum %d = %s, MSB first, limits %d to %d" % (sum(counted), expected, LIMIT_LOW, LIMIT_HIGH),
              ha="center", fontsize=7)
    q_row = len(rows) - 1 - [name for name, _ in rows].index("q count")
    for k in range(WINDOW):
        axis.plot(window_left + k + 0.5, q_row - 0.15, marker="v", ms=3, color="green")

    axis.set_xlim(-0.2, (stop - begin) / period_ps + 0.2)
    axis.set_ylim(-0.3, len(rows) + 0.2)
    axis.set_yticks([])
    axis.set_xticks(range(0, BEFORE + WINDOW + SUM_BITS + AFTER + 1, 2))
    axis.set_xlabel("CLK cycles (%g ns), start sampled at cycle %d" % (PERIOD_NS, BEFORE), fontsize=8)
    axis.tick_params(labelsize=7)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    axis.set_title("ricta_ctrl read-out, Icarus simulation of rtl/ricta_ctrl.sv", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one read-out of ricta_ctrl from a short Icarus run.")
    parser.add_argument("--out-dir", default=str(Path(__file__).resolve().parent),
                        help="folder for controller_timing.png (default: doc/plots)")
    arguments = parser.parse_args(argv)
    out_dir = Path(arguments.out_dir)
    if not out_dir.is_dir():
        raise SystemExit("plot_controller: missing output folder %s" % out_dir)

    with tempfile.TemporaryDirectory(prefix="ricta_ctrl_plot_") as folder:
        signals = parse_vcd(simulate(Path(folder)))
    missing = {"clk", "start", "q", "done", "sum_out", "pass"} - set(signals)
    if missing:
        raise SystemExit("plot_controller: the VCD has no %s" % ", ".join(sorted(missing)))
    plot(signals, out_dir / "controller_timing.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
