import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_blocks  # noqa: E402
import run_model  # noqa: E402

STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"^\s*(error|fatal)\b", re.I | re.M)


class RunError(RuntimeError):
    pass


def parse(argv):
    parser = argparse.ArgumentParser(description="The modulator on transistors, then the model over its window;"
                                     " other options go to sdm_measure.py.")
    parser.add_argument("deck", help="bench deck, e.g. benches/sdm.sp")
    parser.add_argument("--window", type=int, nargs=2, default=(50, 249), metavar=("FIRST", "LAST"))
    options, options.measure = parser.parse_known_args(argv)
    return options


def swept_params():
    """Values that signoff sim --at passes for the deck's own .param lines."""
    params = {}
    for name in ("level", "sine_hz"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            params[name] = float(value)
    return params


def spice_failure(log_text):
    match = STOPPED.search(log_text)
    return match.group(0).strip() if match else None


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return figures


def agreement_pct(model_mean, transistor_mean):
    """Model against transistors on the window mean, share of full scale in percent."""
    return 100 * abs(model_mean - transistor_mean)


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    header, netlist, folder, seed = model.environment()
    cells = model_blocks.netlist_cells(netlist)

    # TRANSISTORS
    # The short block characterisation runs beside the modulator, each on one thread.
    deck = folder / "sdm_deck.sp"
    deck.write_text(model_blocks.adapt_deck(ROOT / options.deck, header, netlist, cells,
                                            workdir=folder, params=swept_params()))
    log_path = folder / "sdm_spice.log"
    with open(log_path, "w") as log:
        spice = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    try:
        figures = model_blocks.characterise(header, netlist, folder / "blocks", with_noise=False)
        spice.wait()
    finally:
        if spice.poll() is None:
            spice.kill()
            spice.wait()

    log_text = log_path.read_text(errors="replace")
    sys.stdout.write("".join(line + "\n" for line in log_text.splitlines()
                             if re.match(r"^\s*(\w+ = |note:)", line)))
    failure = spice_failure(log_text)
    if spice.returncode != 0 or failure:
        raise RunError(f"ngspice stopped ({failure or 'exit status %d' % spice.returncode}), see {log_path}")

    measured = subprocess.run([sys.executable, str(ROOT / "benches" / "sdm_measure.py"), str(folder),
                               "--window", *map(str, options.window), *options.measure],
                              capture_output=True, text=True)
    sys.stdout.write(measured.stdout)
    if measured.returncode != 0:
        raise RunError(f"sdm_measure failed: {measured.stderr.strip()}")
    transistors = figures_of(measured.stdout)

    # MODEL FROM THE TRANSISTORS' STATE
    level = swept_params().get("level", None)
    if swept_params().get("sine_hz", 0) != 0:
        print("note: agreement_pct is judged at DC inputs only, so none is printed for a sine")
        return 0
    for name in ("window_mean", "input_mean", "x1_start_v", "x2_start_v"):
        if name not in transistors:
            raise RunError(f"sdm_measure printed no {name}")
    level = transistors["input_mean"] if level is None else level

    params = folder / "agreement.params"
    values = model.write_parameters(figures, seed, params, os.environ.get("SIGNOFF_CORNER", "unknown"))
    for name in sorted(figures):
        print(f"model_{name} = {values[name]:.6g}")
    cycles = options.window[1] - options.window[0] + 1
    changes = {"x1_start_v": transistors["x1_start_v"], "x2_start_v": transistors["x2_start_v"]}
    model_mean = run_model.run_mean(params, level, cycles=cycles, build=folder / "model", changes=changes)
    print(f"model_window_mean = {model_mean:.6f}")
    print(f"agreement_pct = {agreement_pct(model_mean, transistors['window_mean']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, model_blocks.BlockError, run_model.ModelError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
