import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
import run_model  # noqa: E402

# BENCH SOURCES AND FIXED TERMS
# The references and common modes are the benches' own sources. The MIM voltage
# coefficients are those of the SG13G2 Process Specification, section 2.12, because the
# kit's cap_cmim model has none.
FIXED = {
    "vrefp_v": 1.0,
    "vrefn_v": 0.2,
    "vcm_v": 0.6,
    "vcmi_v": 0.7,
    "mim_vc1_per_v": -26e-6,
    "mim_vc2_per_v2": 5e-6,
    "x1_start_v": 0.0,
    "x2_start_v": 0.0,
}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise model_blocks.BlockError("not run by signoff: %s unset" % ", ".join(missing))
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise model_blocks.BlockError(f"{path} is missing")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return header, netlist, folder, seed


def write_parameters(figures, seed, path, corner):
    values = dict(figures)
    values.update(FIXED)
    values["seed"] = seed
    lines = [f"# Written by benches/model.py at {corner}, mismatch seed {seed}, from the netlist under test."]
    lines += [f"{name} {value!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return values


def main():
    start = time.monotonic()
    header, netlist, folder, seed = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    figures = model_blocks.characterise(header, netlist, folder / "blocks")
    params = folder / "ricta.params"
    values = write_parameters(figures, seed, params, corner)
    for name in sorted(figures):
        print(f"{name} = {values[name]:.6g}")
    print(f"parameters = {len(values)}")
    spice_s = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice_s = spice_s.ru_utime + spice_s.ru_stime

    build = folder / "model"
    sndr = run_model.sndr_db(params, build=build)
    idle = run_model.idle_uvrms(params, build=build)
    print(f"sndr_db = {sndr:.2f}")
    print(f"idle_uvrms = {idle:.2f}")
    for name, seconds in model_blocks.CPU_S.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"block_cpu_s = {spice_s:.0f}")
    print(f"bench_wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_blocks.BlockError, run_model.ModelError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
