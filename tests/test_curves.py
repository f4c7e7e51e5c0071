import pytest

from hagrect import curves


def test_thin_keeps_ends_and_a_one_sample_spike():
    samples = [(t * 1e-6, 1.2) for t in range(1000)]
    samples[537] = (537e-6, 1.5)
    samples[800] = (800e-6, 0.9)
    kept = curves.thin(samples, 100)
    assert len(kept) <= 100
    assert kept[0] == samples[0] and kept[-1] == samples[-1]
    assert (537e-6, 1.5) in kept and (800e-6, 0.9) in kept
    assert all(b[0] > a[0] for a, b in zip(kept, kept[1:]))


def test_thin_follows_a_ramp():
    samples = [(t * 1e-6, t * 1e-3) for t in range(2000)]
    kept = curves.thin(samples, 200)
    # A ramp thinned by bins keeps its slope of 1 V/ms.
    assert all(abs(v - t * 1e3) < 1e-9 for t, v in kept)
    assert len(kept) >= 190


def test_short_waveform_is_kept_whole():
    samples = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.5)]
    assert curves.thin(samples, 10) == samples


@pytest.mark.parametrize("samples", [
    [],
    [(0.0, 1.0)],
    [(0.0, 1.0), (0.0, 1.1), (1.0, 1.2)],
    [(1.0, 1.0), (0.5, 1.1), (2.0, 1.2)],
    [(0.0, 1.0), (1.0, float("nan"))],
])
def test_thin_garbled_waveform_fails(samples):
    with pytest.raises(curves.CurveError):
        curves.thin(samples, 100)


def test_one_file(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.one_file(tmp_path, "spec/*/wake.txt")
    for corner in ("tt", "ss_cold"):
        (tmp_path / "spec" / corner).mkdir(parents=True)
        (tmp_path / "spec" / corner / "wake.txt").write_text("")
    assert curves.one_file(tmp_path, "spec/tt*/wake.txt").parent.name == "tt"
    with pytest.raises(curves.CurveError):
        curves.one_file(tmp_path, "spec/*/wake.txt")
