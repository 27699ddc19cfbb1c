"""The mirror bench's own measurements (benches/mirror.sp), run on the schematic tail mirrors in
plain ngspice at tt: the plain cells' ratio errors, planted leg currents of each sign just inside
and just past the 1 % bar (in either mirror, the other one untouched), the worst leg picked in
both orders, the compliance figure against a one-device run, and a missing or garbled DUT."""
import pytest

from benchrun import ROOT, cells, run

DECK = ROOT / "benches" / "mirror.sp"
CELL = "pl_tailmirror_w10p00_l1p50_r1_8_12_3_3"
MIRROR = cells(CELL)
# the sized slice's mirror, the bench's second DUT (figures sized_errK_pct)
SIZED = "pl_tailmirror_w10p00_l1p50_r1_16_10_2_2"
SIZED_TEXT = cells(SIZED)
PORTS = "IREF OUT1 OUT2 OUT3 OUT4 VSS"
# the output legs' ratios in units and the reference current, as the cells and the bench have them
RATIO = {1: 8, 2: 12, 3: 3, 4: 3}
SRATIO = {1: 16, 2: 10, 3: 2, 4: 2}
IREF = 0.05e-3


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    values, _ = run(DECK, tmp_path_factory.mktemp("plain"), MIRROR + SIZED_TEXT)
    return values


def test_plain_mirror_has_no_ratio_error(plain):
    # one unit device scaled by m in every leg, each drain at V(IREF): the ratios are exact
    for k in RATIO:
        assert abs(plain[f"err{k}_pct"]) < 0.05
    assert abs(plain["ratio_err_pct"]) < 0.05
    for k in SRATIO:
        assert abs(plain[f"sized_err{k}_pct"]) < 0.05
    assert 0.0 < plain["drop_0v3_pct"] < 15.0
    assert 0.5 < plain["vgs_ref_v"] < 1.5


def planted(pct_by_leg, cell=CELL):
    """Both mirrors, `cell` with an ideal current source from OUTk to VSS inside a wrapper: leg k
    draws pct % of its nominal current (ratio_k x 0.05 mA) more, for each leg in `pct_by_leg`."""
    text, other, ratio = ((MIRROR, SIZED_TEXT, RATIO) if cell == CELL
                          else (SIZED_TEXT, MIRROR, SRATIO))
    core = text.replace(cell, "core")
    plants = "".join(f"Iplant{k} OUT{k} VSS dc {pct / 100 * ratio[k] * IREF:.6e}\n"
                     for k, pct in pct_by_leg.items())
    return core + f"""
.subckt {cell} {PORTS}
Xcore {PORTS} core
{plants}.ends
""" + other


@pytest.mark.parametrize("leg", [1, 2, 3, 4])
@pytest.mark.parametrize("pct,over", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True),
                                      (2.0, True), (-2.0, True)])
def test_planted_leg_is_read_with_its_sign(tmp_path, leg, pct, over):
    values, _ = run(DECK, tmp_path, planted({leg: pct}))
    assert values[f"err{leg}_pct"] == pytest.approx(pct, abs=0.02)
    assert values["ratio_err_pct"] == pytest.approx(pct, abs=0.02)
    assert (abs(values["ratio_err_pct"]) > 1.0) is over
    for k in RATIO:
        if k != leg:
            assert abs(values[f"err{k}_pct"]) < 0.05
    for k in SRATIO:
        assert abs(values[f"sized_err{k}_pct"]) < 0.05


@pytest.mark.parametrize("leg", [1, 2, 3, 4])
@pytest.mark.parametrize("pct,over", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_planted_sized_leg_is_read_with_its_sign(tmp_path, leg, pct, over):
    # the sized mirror's rows hold each leg's figure within 1 %; the reference mirror is untouched
    values, _ = run(DECK, tmp_path, planted({leg: pct}, SIZED))
    assert values[f"sized_err{leg}_pct"] == pytest.approx(pct, abs=0.02)
    assert (abs(values[f"sized_err{leg}_pct"]) > 1.0) is over
    for k in SRATIO:
        if k != leg:
            assert abs(values[f"sized_err{k}_pct"]) < 0.05
    assert abs(values["ratio_err_pct"]) < 0.05


@pytest.mark.parametrize("big,small", [(1, 4), (4, 1), (2, 3), (3, 2)])
@pytest.mark.parametrize("big_pct,small_pct", [(2.0, -0.5), (-2.0, 0.5)])
def test_worst_leg_is_picked_in_both_orders(tmp_path, big, small, big_pct, small_pct):
    # the leg of the larger magnitude wins whichever sign it has and wherever it sits
    values, _ = run(DECK, tmp_path, planted({big: big_pct, small: small_pct}))
    assert values["ratio_err_pct"] == pytest.approx(big_pct, abs=0.02)
    assert values[f"err{small}_pct"] == pytest.approx(small_pct, abs=0.02)


UNIT = """Peaklatch mirror hand check: one unit of the tail mirror at VDS = VGS and at VDS = 0.3 V
XMU d g 0 0 sg13_hv_nmos w=10u l=1.5u ng=1 m=2
vg g 0 dc {vgs}
vd d 0 dc {vgs}
.control
set num_threads=1
op
let i_at_vgs = -i(vd)
print i_at_vgs
alter vd dc = 0.3
op
let i_at_0v3 = -i(vd)
print i_at_0v3
.endc
.end
"""


def test_drop_is_one_unit_at_0v3_against_vds_vgs(plain, tmp_path):
    # the gate at the bench's V(IREF); the drain at that voltage, then at 0.3 V
    deck = tmp_path / "unit.sp"
    deck.write_text(UNIT)
    values, _ = run(deck, tmp_path / "run", "", extra=f".param vgs={plain['vgs_ref_v']}")
    assert values["i_at_vgs"] == pytest.approx(IREF, rel=1e-3)
    drop = 100 * (1 - values["i_at_0v3"] / values["i_at_vgs"])
    assert plain["drop_0v3_pct"] == pytest.approx(drop, abs=0.01)
    for k in RATIO:
        assert plain[f"drop{k}_pct"] == pytest.approx(drop, abs=0.01)


def test_missing_dut_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, "")


@pytest.mark.parametrize("text", [MIRROR, SIZED_TEXT], ids=["sized_missing", "reference_missing"])
def test_either_dut_missing_fails_the_run(tmp_path, text):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, text)


@pytest.mark.parametrize("ports", ["IREF OUT1 OUT2 OUT3 VSS", "IREF OUT1 OUT2 OUT3 OUT4 OUT5 VSS"])
def test_wrong_port_count_fails_the_run(tmp_path, ports):
    garbled = MIRROR.replace(f".subckt {CELL} {PORTS}", f".subckt {CELL} {ports}")
    assert garbled != MIRROR
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, garbled + SIZED_TEXT)


def test_missing_leg_fails_the_run(tmp_path):
    # OUT4 carries no current: err4_pct reads -100 % and its drop divides by zero, an ngspice error
    garbled = MIRROR.replace("XM4 OUT4 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6\n", "")
    assert garbled != MIRROR
    with pytest.raises(RuntimeError, match=r"err4_pct = -1\.00000e\+02"):
        run(DECK, tmp_path, garbled + SIZED_TEXT)


def test_missing_sized_leg_reads_minus_100(tmp_path):
    # the sized mirror has no drop figure to divide by zero: the run goes on, and its leg reads
    # -100 %, far past its row's 1 % bar
    garbled = SIZED_TEXT.replace("XM4 OUT4 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4\n", "")
    assert garbled != SIZED_TEXT
    values, _ = run(DECK, tmp_path, MIRROR + garbled)
    assert values["sized_err4_pct"] == pytest.approx(-100.0, abs=1e-3)


def test_swapped_ports_are_caught(tmp_path):
    # OUT1 and OUT2 exchanged in the port list: leg 1 carries 12 units, leg 2 eight
    swapped = "IREF OUT2 OUT1 OUT3 OUT4 VSS"
    garbled = MIRROR.replace(f".subckt {CELL} {PORTS}", f".subckt {CELL} {swapped}")
    values, _ = run(DECK, tmp_path, garbled + SIZED_TEXT)
    assert values["err1_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["ratio_err_pct"] == pytest.approx(50.0, abs=0.1)


def test_swapped_sized_ports_are_caught(tmp_path):
    # the sized mirror's OUT1 and OUT2 exchanged: leg 1 carries 10 units of 16, leg 2 16 of 10
    swapped = "IREF OUT2 OUT1 OUT3 OUT4 VSS"
    garbled = SIZED_TEXT.replace(f".subckt {SIZED} {PORTS}", f".subckt {SIZED} {swapped}")
    assert garbled != SIZED_TEXT
    values, _ = run(DECK, tmp_path, MIRROR + garbled)
    assert values["sized_err1_pct"] == pytest.approx(-37.5, abs=0.1)
    assert values["sized_err2_pct"] == pytest.approx(60.0, abs=0.1)


DIODE_LEG = MIRROR.replace("XM3 OUT3 IREF VSS VSS", "XM3 OUT3 OUT3 VSS VSS")


@pytest.mark.xfail(strict=True, reason="listed miss: with every drain held at V(IREF), a leg "
                   "whose gate is on its own drain carries its ratio exactly, so ratio_err_pct "
                   "cannot see it; only drop_0v3_pct does, and no row gates that figure")
def test_leg_with_its_gate_on_its_drain_is_caught_by_the_ratio(tmp_path):
    assert DIODE_LEG != MIRROR
    try:
        values, _ = run(DECK, tmp_path, DIODE_LEG + SIZED_TEXT)
    except RuntimeError:
        return
    assert abs(values["ratio_err_pct"]) > 1.0


def test_leg_with_its_gate_on_its_drain_shows_in_the_drop(plain, tmp_path):
    values, _ = run(DECK, tmp_path, DIODE_LEG + SIZED_TEXT)
    assert values["drop3_pct"] > 50.0
    assert values["drop_0v3_pct"] == values["drop3_pct"]
    assert values["drop4_pct"] == pytest.approx(plain["drop4_pct"], abs=0.01)
