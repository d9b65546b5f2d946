import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^(error\b|.*\baborted\b|.*timestep too small|.*singular matrix|.*no convergence)", re.I)


def run_split(deck, workdir, error):
    """Batch run with stdout and stderr in their own files, because ngspice's unbuffered
    notes on stderr otherwise land inside the printed figures. Failures raise error."""
    deck = Path(deck)
    output, errors = deck.with_suffix(".log"), deck.with_suffix(".err")
    try:
        with open(output, "w") as out, open(errors, "w") as err:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=out, stderr=err)
    except FileNotFoundError:
        raise error("ngspice is not on the PATH")
    if result.returncode != 0:
        raise error("ngspice exited with %d on %s, see %s" % (result.returncode, deck, errors))
    for path in (output, errors):
        for line in path.read_text(errors="replace").splitlines():
            if FAILURE.match(line.strip()):
                raise error("ngspice reported '%s' in %s" % (line.strip(), path))
    return output.read_text(errors="replace")
