"""The unit order of pl::tailmirror's row (pl::mirror_order, lib/peaklatch/tailmirror.tcl), run in
tclsh: every leg gets its count; legs of even count are mirror images of themselves about the
row's centre (common centroid); two legs of equal odd count are mirror images of each other; the
reference sits in the centre when the total is odd; wrong counts stop it."""
import shutil
import subprocess

import pytest

from benchrun import ROOT


def order(counts):
    """pl::mirror_order of a list of counts, as a list of leg indices; a Tcl error raises."""
    if shutil.which("tclsh") is None:
        raise FileNotFoundError("tclsh is not on PATH")
    lib = ROOT / "lib" / "peaklatch"
    script = (f"namespace eval pl {{}}\nsource {lib / 'tailmirror.tcl'}\n"
              f"if {{[catch {{puts [pl::mirror_order {{{' '.join(map(str, counts))}}}]}} err]}} "
              f"{{puts stderr $err; exit 1}}\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip())
    return [int(v) for v in done.stdout.split()]


def test_the_slices_mirror():
    row = order([1, 8, 12, 3, 3])
    assert len(row) == 27
    assert [row.count(i) for i in range(5)] == [1, 8, 12, 3, 3]
    # the reference in the centre; the preamp and latch tails mirror images of themselves
    assert row[13] == 0
    for pos, leg in enumerate(row):
        mirror = row[26 - pos]
        if leg in (0, 1, 2):
            assert mirror == leg, (pos, row)
        else:
            # the two follower sinks: each one's mirror image is the other
            assert mirror == 7 - leg, (pos, row)


def test_even_total_is_symmetric():
    row = order([2, 4])
    assert row == row[::-1]
    assert [row.count(i) for i in range(2)] == [2, 4]


@pytest.mark.parametrize("counts", [[2, 3, 3], [3, 3, 2]])
def test_equal_odd_legs_pair_in_both_orders(counts):
    row = order(counts)
    assert [row.count(i) for i in range(3)] == counts
    odd = [i for i, c in enumerate(counts) if c == 3]
    n = len(row)
    for pos, leg in enumerate(row):
        if leg in odd:
            assert row[n - 1 - pos] == (odd[1] if leg == odd[0] else odd[0])
        else:
            assert row[n - 1 - pos] == leg


@pytest.mark.parametrize("counts", [[1, 2, 3], [1, 3, 5], [2, 1, 4], [4, 1, 1, 1]])
def test_unpaired_odd_legs_keep_their_counts(counts):
    # no common centroid is possible for these; every leg still gets its count
    row = order(counts)
    assert [row.count(i) for i in range(len(counts))] == counts


@pytest.mark.parametrize("counts", [[1, 0], [1, 2.5], [1, "x"]])
def test_wrong_counts_stop_it(counts):
    with pytest.raises(RuntimeError, match="unit counts must be whole numbers >= 1"):
        order(counts)
