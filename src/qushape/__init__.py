"""qushape: a UWB Gaussian pulse shaper on SKY130 in two views kept in agreement."""
from pathlib import Path

__version__ = "0.1.0"


class QushapeError(Exception):
    """User-facing error: printed as one line, exit code 2."""


def project_root() -> Path:
    """The repository root (holds spec/, xschem/, ngspice/)."""
    here = Path(__file__).resolve()
    for parent in here.parents:
        if (parent / "spec" / "shaper.yaml").is_file():
            return parent
    raise QushapeError("cannot find spec/shaper.yaml above the installed package")
