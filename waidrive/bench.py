import os
from dataclasses import dataclass
from pathlib import Path


class SetupError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temperature: float


def environment(bench, name):
    """One variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: ${name} is not set, so this runs only under signoff")
    return value


def nominal_run(bench):
    """The run that signoff gives a command bench, refused with mismatch or without its files.

    A bench whose copies would each draw their own mismatch cannot give one sample's figures, so
    it runs at the corners alone.
    """
    run = Run(Path(environment(bench, "SIGNOFF_DIR")).resolve(), Path(environment(bench, "SIGNOFF_HEADER")).resolve(),
              Path(environment(bench, "SIGNOFF_NETLIST")).resolve(), os.environ.get("SIGNOFF_CORNER", "?"),
              float(environment(bench, "SIGNOFF_TEMP")))
    for path in (run.header, run.netlist):
        if not path.is_file():
            raise SetupError(f"{bench}: corner {run.corner}: {path} is missing")
    if os.environ.get("SIGNOFF_SEED"):
        raise SetupError(f"{bench}: corner {run.corner}: runs without mismatch only, "
                         f"not at seed {os.environ['SIGNOFF_SEED']}")
    return run
