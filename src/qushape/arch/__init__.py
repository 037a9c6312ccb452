"""Architecture studies (issues 12 and 13): short benches of candidate timing cores and envelope
chains, each with its hand figure beside it.  One module per candidate; each writes
reports/arch/<module>.md and .json from one run (``python -m qushape.arch.<module>``)."""
