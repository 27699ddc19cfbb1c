"""The unit order of pl::tailmirror's row (pl::mirror_order, lib/peaklatch/tailmirror.tcl), run in
tclsh: every leg keeps its count and its centroid sits at the row's centre (common centroid) for
every list of counts the procedure accepts, internal dummy units (-1) allowed; two or more legs of
one unit are refused with one line; the centre unit is the one the header names; wrong counts stop
it."""
import shutil
import subprocess

import pytest

from benchrun import ROOT


def order(counts):
    """pl::mirror_order of a list of counts, as a list of leg indices (-1 a dummy unit); a Tcl
    error raises RuntimeError with its message."""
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


def offsets(row, legs):
    """Each leg's centroid (mean position of its units) minus the row's centre, (len - 1) / 2, in
    units; legs is a list of leg indices (-1 for the dummies)."""
    centre = (len(row) - 1) / 2
    out = {}
    for leg in legs:
        pos = [p for p, v in enumerate(row) if v == leg]
        out[leg] = sum(pos) / len(pos) - centre
    return out


# every kind of count list the header names, each leg's centroid held at the row's centre
CENTRED = [
    [1, 8, 12, 3, 3],           # the slice's mirror (the reference cell)
    [1, 16, 10, 2, 2],          # the sized slice's mirror (one odd leg: the reference on the centre)
    [1, 11, 12, 5, 9],          # issue 14: three odd output legs besides the one-unit reference
    [2, 4], [4, 8, 12], [2, 2, 2, 2],        # all even
    [1, 2], [1, 8, 12], [2, 1, 4], [3, 2, 6], [2, 4, 5],    # one odd leg
    [2, 3, 3], [3, 3, 2], [1, 3, 3],         # equal odd pairs
    [2, 3, 5], [2, 5, 3], [3, 5], [5, 3],    # unequal odd pairs, both orders
    [3, 5, 7], [7, 5, 3], [2, 3, 5, 7],      # three odd legs
    [3, 5, 7, 9], [9, 7, 5, 3], [2, 5, 3, 9, 7],            # four odd legs
    [1, 3], [1, 2, 3], [1, 3, 5], [3, 1, 5], [5, 1, 3], [4, 1, 3, 3], [1, 3, 5, 7],   # one unit, others odd
    [1, 3, 3, 3], [1, 3, 3, 3, 3, 3],        # a triple that needs dummy pairs to fit
    [3, 3, 3, 3, 3, 3, 3, 3],                # four triples
    [1, 40, 64, 15, 15], [33, 65, 17, 99, 2], [100, 101]    # large counts
]


@pytest.mark.parametrize("counts", CENTRED, ids=["_".join(map(str, c)) for c in CENTRED])
def test_every_leg_is_centred(counts):
    row = order(counts)
    k = len(counts)
    assert set(row) <= set(range(-1, k)), row
    assert [row.count(i) for i in range(k)] == counts
    legs = list(range(k)) + ([-1] if -1 in row else [])
    for leg, off in offsets(row, legs).items():
        assert abs(off) < 1e-9, (leg, off, row)


@pytest.mark.parametrize("counts", [[4, 1, 7, 1, 10], [4, 1, 1, 1], [1, 1], [1, 2, 1]])
def test_two_one_unit_legs_are_refused(counts):
    # one unit can be centred only by sitting on the centre, and only one unit can
    with pytest.raises(RuntimeError, match="one unit each.*only one unit can sit at the centre") as e:
        order(counts)
    assert "\n" not in str(e.value)
    ones = [str(i) for i, c in enumerate(counts) if c == 1]
    assert f"legs {' '.join(ones)}" in str(e.value)


def test_the_slices_mirror():
    row = order([1, 8, 12, 3, 3])
    # no dummies: 27 units, the reference in the centre
    assert len(row) == 27
    assert [row.count(i) for i in range(5)] == [1, 8, 12, 3, 3]
    assert row[13] == 0
    for pos, leg in enumerate(row):
        mirror = row[26 - pos]
        if leg in (0, 1, 2):
            # the reference and the preamp and latch tails: mirror images of themselves
            assert mirror == leg, (pos, row)
        else:
            # the two follower sinks: each one's mirror image is the other
            assert mirror == 7 - leg, (pos, row)


def test_the_sized_slices_mirror():
    # the one odd leg is the reference: on the centre, every other leg in symmetric slots, so
    # the row is its own mirror image, 31 units and no dummy among them (the cell's schematic
    # holds end dummies only)
    row = order([1, 16, 10, 2, 2])
    assert len(row) == 31 and -1 not in row
    assert [row.count(i) for i in range(5)] == [1, 16, 10, 2, 2]
    assert row[15] == 0
    assert row == row[::-1]


def test_issue_14_row():
    # three odd legs besides the one-unit reference: two pair, the third gets three dummy units
    row = order([1, 11, 12, 5, 9])
    assert row.count(-1) == 3 and len(row) == 41
    assert row[20] == 0


def test_even_total_is_symmetric():
    row = order([2, 4])
    assert row == row[::-1]
    assert [row.count(i) for i in range(2)] == [2, 4]


@pytest.mark.parametrize("counts", [[2, 3, 3], [3, 3, 2]])
def test_equal_odd_legs_of_three_are_mirror_images(counts):
    row = order(counts)
    assert [row.count(i) for i in range(3)] == counts
    odd = [i for i, c in enumerate(counts) if c == 3]
    n = len(row)
    for pos, leg in enumerate(row):
        if leg in odd:
            assert row[n - 1 - pos] == (odd[1] if leg == odd[0] else odd[0])
        else:
            assert row[n - 1 - pos] == leg


# the centre unit: a one-unit leg, else the reference if odd, else the first odd leg; a dummy when
# the number of odd legs is even and none has one unit
@pytest.mark.parametrize("counts,centre", [
    ([4, 1, 3, 3], 1), ([3, 1, 5], 1), ([5, 1, 3], 1),     # the one-unit leg, wherever it is
    ([3, 5, 7], 0), ([5, 3, 7], 0),                        # the odd reference
    ([2, 5, 3, 7], 1), ([2, 3, 5, 7], 1),                  # the first odd leg
    ([3, 5], -1), ([2, 3, 5], -1), ([3, 5, 7, 9], -1),     # an even number of odd legs
    ([2, 4], None),                                        # no odd leg: an even row, no centre
])
def test_centre_unit(counts, centre):
    row = order(counts)
    if centre is None:
        assert len(row) % 2 == 0
    else:
        assert len(row) % 2 == 1 and row[len(row) // 2] == centre, row


@pytest.mark.parametrize("counts,dummies", [
    ([2, 4], 0), ([1, 8, 12, 3, 3], 0), ([3, 5, 7], 0),    # odd legs, odd number: none
    ([3, 5], 1), ([2, 3, 5], 1),                           # even number of odd legs: the centre
    ([1, 3], 3), ([1, 11, 12, 5, 9], 3),                   # a lone odd leg's mirror partner
    ([1, 3, 3, 3], 9),      # partner (3) and 3 pairs: the triple {4, 5, 9} needs half length 9
])
def test_dummy_units(counts, dummies):
    row = order(counts)
    assert row.count(-1) == dummies, row
    assert len(row) == sum(counts) + dummies


@pytest.mark.parametrize("counts", [[1, 0], [1, 2.5], [1, "x"], [1, -3], []])
def test_wrong_counts_stop_it(counts):
    with pytest.raises(RuntimeError, match="unit counts must be whole numbers >= 1|needs at least one"):
        order(counts)
