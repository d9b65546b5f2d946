import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# sources in compile order (the testbench first, for its timescale) and the printed figures
BENCHES = {
    "tb": (["benches/logic_tb.sv", "rtl/ricta_ctrl.sv", "model/ricta_model.sv"],
           ["failures", "normal_checks", "test_checks"]),
    "reset": (["benches/logic_reset.sv", "rtl/ricta_ctrl.sv"],
              ["unknown_outputs"]),
}


def parse_figures(text, names):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the simulation printed no {', '.join(missing)}")
    return values


def run(bench, work, model, params):
    sources, names = BENCHES[bench]
    sources = [ROOT / source for source in sources]
    if model is not None:
        sources = [model if source.name == "ricta_model.sv" else source for source in sources]
    for source in sources:
        if not source.is_file():
            raise RuntimeError(f"missing source {source}")

    image = work / f"logic_{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog stopped with status {compiled.returncode}")

    command = ["vvp", "-n", str(image)]
    if bench == "tb":
        if not params.is_file():
            raise RuntimeError(f"missing model parameters {params}")
        command.append(f"+model_params={params}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / f"logic_{bench}.log").write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp stopped with status {result.returncode}")
    return parse_figures(result.stdout, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ricta_ctrl testbench or reset test in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--model", type=Path, help="model source in place of model/ricta_model.sv")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "nominal.params")
    args = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve()
            work.mkdir(parents=True, exist_ok=True)
            figures = run(args.bench, work, args.model, args.params.resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="ricta_logic_") as folder:
                figures = run(args.bench, Path(folder), args.model, args.params.resolve())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
