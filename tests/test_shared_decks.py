"""The store of decks shared between the benches of one sign-off run (clivern.spicerun, docs/failures.md F49):
a deck that one bench ran is taken by another bench of the same run, one that differs is run, and a run that
failed is never stored. Each test runs ngspice on a small RC deck in folders laid out as the sign-off's
(RUN/spec/BENCH/CORNER)."""

import multiprocessing

import pytest

from clivern import spicerun

RC = """* a test RC: {title}
.include "{include}"
v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b {ohms}
c1 b 0 1p
.tran 10p 4n
.meas tran vb find v(b) at=3n
.end
"""


def folders(tmp_path, *benches):
    made = []
    for bench in benches:
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        made.append(folder)
    return made


def include(folder, comment, text="* no devices\n"):
    """A per-folder included file, as the sign-off writes each run folder's header and cells: only its comment differs."""
    path = folder / "header.spice"
    path.write_text(f"* {comment}\n{text}")
    return path


def test_a_deck_that_one_bench_ran_is_taken_by_the_next(tmp_path):
    first, second = folders(tmp_path, "conv", "lsb")
    ran = spicerun.run("rc", RC.format(title="conv", include=include(first, "conv's"), ohms="1k"), folder=first, raw="rc.raw")
    taken = spicerun.run("rc", RC.format(title="lsb", include=include(second, "lsb's"), ohms="1k"), folder=second, raw="rc.raw")
    assert taken[0] == ran[0]
    assert (second / "rc.shared").exists() and not (first / "rc.shared").exists()
    assert (second / "rc.raw").read_bytes() == (first / "rc.raw").read_bytes()


def test_a_deck_that_differs_is_run(tmp_path):
    first, second = folders(tmp_path, "conv", "lsb")
    ran = spicerun.run("rc", RC.format(title="a", include=include(first, "a"), ohms="1k"), folder=first)
    other = spicerun.run("rc", RC.format(title="b", include=include(second, "b"), ohms="2k"), folder=second)
    assert not (second / "rc.shared").exists()
    assert other[0]["vb"] != ran[0]["vb"]


def test_an_included_file_that_differs_is_run(tmp_path):
    first, second = folders(tmp_path, "arb", "arb_2")
    spicerun.run("rc", RC.format(title="a", include=include(first, "a", "* seed 1\n.option seed=1\n"), ohms="1k"), folder=first)
    spicerun.run("rc", RC.format(title="a", include=include(second, "a", "* seed 2\n.option seed=2\n"), ohms="1k"), folder=second)
    assert not (second / "rc.shared").exists()


def test_a_run_that_failed_is_not_stored(tmp_path):
    first, second = folders(tmp_path, "conv", "lsb")
    broken = RC.replace(".meas tran vb find v(b) at=3n", ".meas tran vb find v(nowhere) at=3n")
    for folder in (first, second):
        with pytest.raises(spicerun.SimulationError):
            spicerun.run("rc", broken.format(title="x", include=include(folder, "x"), ohms="1k"), folder=folder)
    assert not (second / "rc.shared").exists()
    assert not list((tmp_path / "spec" / "shared_decks").glob("*.log"))


def _run_in(folder):
    return spicerun.run_many([("rc", RC.format(title="p", include=include(folder, str(folder)), ohms="1k"), None)],
                             folder=folder)[0][0]


def test_two_benches_at_once_run_the_deck_once(tmp_path):
    made = folders(tmp_path, "conv", "lsb")
    with multiprocessing.get_context("spawn").Pool(2) as pool:
        found = pool.map(_run_in, made)
    assert found[0] == found[1]
    assert sum((folder / "rc.shared").exists() for folder in made) == 1
