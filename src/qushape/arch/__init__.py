"""Architecture studies (issues 12 and 13): short benches of candidate timing cores and envelope
chains, each with its hand figure beside it.  One module per candidate; each writes
reports/arch/<module>.md and .json from one run (``python -m qushape.arch.<module>``)."""

import sys
from typing import Callable

from .. import QushapeError


def study_main(prog: str, doc: str, add_args: Callable, body: Callable, argv=None) -> int:
    """A study's command line: --jobs (parallel ngspice runs, >= 1) and the study's own options; bad
    input or a bench that cannot run is one line on stderr and exit status 2."""
    from ..cli import _Parser, _positive
    ap = _Parser(prog=prog, description=doc.strip().splitlines()[0])
    ap.add_argument("--jobs", type=_positive, default=1, help="parallel ngspice runs (pin the process to your cores)")
    add_args(ap)
    try:
        body(ap.parse_args(argv))
    except QushapeError as exc:
        print(f"qushape: error: {exc}", file=sys.stderr)
        return 2
    return 0
