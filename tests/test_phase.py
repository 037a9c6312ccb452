"""qushape.sim.phase: the worst-LO-phase search on known peak-against-phase curves (no simulation)."""
import pytest

from qushape.sim import phase


def v_shape(at: float, floor: float = 40.0, slope: float = 1.0):
    """A peak-against-phase curve with a V-shaped minimum at `at` (period 180 deg), like a lobe hand-over."""
    return lambda ph: floor + slope * phase.distance(ph, at)


def runner(curve, log):
    def peaks_at(phases):
        log.extend(phases)
        return {ph: curve(ph) for ph in phases}
    return peaks_at


@pytest.mark.parametrize("at", [0.0, 13.0, 47.5, 88.0, 121.0, 179.0])
@pytest.mark.parametrize("mu", [2.95e-9, 3.49e-9])
def test_search_finds_a_v_minimum_within_the_last_refinement(at, mu):
    log = []
    curve = v_shape(at)
    s = phase.search(runner(curve, log), mu, 1e9, done={0.0: curve(0.0)})
    last = phase.settings()["refine_deg"][-1]
    assert phase.distance(s["worst_phase_deg"], at) <= last / 2 + 1e-9, s
    assert s["peak_worst"] == min(curve(p) for p in log + [0.0])        # the lowest of every run made
    assert s["peak_crest"] == curve(s["crest_phase_deg"])                # the crest is run and reported
    assert phase.distance(s["crest_phase_deg"], s["zero_phase_deg"]) == pytest.approx(90.0)
    assert s["runs"] == len(set(log) | {0.0}) <= 1 + 4 + 2 * len(phase.settings()["refine_deg"])


def test_zero_phase_puts_an_lo_zero_at_the_centre():
    import math
    for mu in (1.234e-9, 2.951e-9):
        z = phase.zero_phase(mu, 1e9)
        assert abs(math.sin(2 * math.pi * 1e9 * mu + math.radians(z))) < 1e-3


def test_coarse_only_is_an_upper_bound():
    log = []
    curve = v_shape(100.0)
    full = phase.search(runner(curve, []), 3e-9, 1e9)
    coarse = phase.search(runner(curve, log), 3e-9, 1e9, refine=False)
    assert len(log) == 180 // phase.settings()["coarse_deg"]
    assert coarse["peak_worst"] >= full["peak_worst"]


def test_a_bad_search_in_the_spec_is_an_error(monkeypatch):
    from qushape import QushapeError
    monkeypatch.setattr(phase, "load_spec", lambda: {"gate": {"lo_phase_search": {"coarse_deg": 45,
                                                                                  "refine_deg": [5, 10]}}})
    with pytest.raises(QushapeError, match="not a search"):
        phase.settings()
