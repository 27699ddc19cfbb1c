"""Tests of measure/noise.py, the noise bench's measurement (benches/noise.sp).

Each function with a case just past each of its limits and garbled inputs; the post script's
main on a made-up run folder (tests/cases/noise/run.sp with plots written here in ngspice's ASCII
raw format: a one-pole preamp and track stage, a transient of filtered Gaussian noise from a
fixed numpy seed), with every missing or garbled input failing; and two ngspice checks:
  - the integral against a hand calculation: the 4kTR density of a resistor (alone, and with a
    capacitor across it) from an ngspice .noise, integrated over a known band;
  - the trnoise sizing against a second simulation: a trnoise source of NA = sqrt(S/(2 NT)) into
    an RC low-pass gives the output rms sqrt(S (pi/2) f_c). trnoise draws anew on every run
    (ngspice seeds it from the process id; `.option seed`, `setseed` and `set rndseed` do not
    reach it, which a trial on this deck showed), so that check holds to a statistical
    tolerance, five sigma of the rms estimate (the window's and the generator's own scatter).
A test that needs ngspice or the kit (the project's runner copies the kit's .spiceinit) fails
when either is missing.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise as nz  # noqa: E402
from measure import vce  # noqa: E402
from study import kitsim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
K_B = 1.380649e-23


def grid(lo=1e7, hi=1e12, per_decade=20):
    n = int(round(per_decade * math.log10(hi / lo)))
    return lo * 10 ** (np.arange(n + 1) / per_decade)


# ---------------------------------------------------------------- integrate_psd, density_at

def test_flat_density_integrates_exactly_with_edges_off_the_grid():
    f = grid()
    s = np.full(f.size, 2e-18)
    assert nz.integrate_psd(f, s, 1e8, 1e10) == pytest.approx(2e-18 * (1e10 - 1e8), rel=1e-12)
    assert nz.integrate_psd(f, s, 1.234e8, 5.678e9) == pytest.approx(
        2e-18 * (5.678e9 - 1.234e8), rel=1e-12)


def test_power_laws_integrate_exactly():
    f = grid()
    assert nz.integrate_psd(f, 1e-9 / f, 2e7, 3e11) == pytest.approx(
        1e-9 * math.log(3e11 / 2e7), rel=1e-12)
    assert nz.integrate_psd(f, 1e3 / f ** 2, 2e7, 3e11) == pytest.approx(
        1e3 * (1 / 2e7 - 1 / 3e11), rel=1e-12)


def test_one_pole_integrates_to_the_arctangent():
    f = grid()
    fc = 1e9
    s = 1e-17 / (1 + (f / fc) ** 2)
    want = 1e-17 * fc * (math.atan(1e11 / fc) - math.atan(3e7 / fc))
    assert nz.integrate_psd(f, s, 3e7, 1e11) == pytest.approx(want, rel=2e-3)


def test_it_integrates_the_power_density_not_the_amplitude_density():
    # 4 nV/rtHz flat over 1 GHz is 126.5 uV rms: the square root of the integral of its square
    f = grid()
    e = np.full(f.size, 4e-9)
    assert math.sqrt(nz.integrate_psd(f, e ** 2, 1e7, 1e9 + 1e7)) == pytest.approx(
        4e-9 * math.sqrt(1e9), rel=1e-12)


@pytest.mark.parametrize("f1,f2,ok", [
    (1e7, 1e12, True),                # the grid's whole span
    (1e7 * (1 - 1e-6), 1e12, False),  # just under its first point
    (1e7, 1e12 * (1 + 1e-6), False),  # just over its last
    (1e9, 1e9, False),                # an empty band
    (2e9, 1e9, False),                # a reversed band
])
def test_band_must_lie_on_the_grid(f1, f2, ok):
    f = grid()
    s = np.full(f.size, 1e-18)
    if ok:
        assert nz.integrate_psd(f, s, f1, f2) > 0
    else:
        with pytest.raises(nz.NoiseError):
            nz.integrate_psd(f, s, f1, f2)


@pytest.mark.parametrize("garble", ["negative", "nan", "unsorted", "length", "zero_f", "one"])
def test_garbled_spectra_fail(garble):
    f = grid()
    s = np.full(f.size, 1e-18)
    if garble == "negative":
        s[10] = -1e-30
    elif garble == "nan":
        s[10] = np.nan
    elif garble == "unsorted":
        f[10], f[11] = f[11], f[10]
    elif garble == "length":
        s = s[:-1]
    elif garble == "zero_f":
        f = np.concatenate(([0.0], f[1:]))
    elif garble == "one":
        f, s = f[:1], s[:1]
    with pytest.raises(nz.NoiseError):
        nz.integrate_psd(f, s, f[0] if f[0] > 0 else 1e8, f[-1])


def test_density_at_interpolates_power_laws_and_refuses_outside():
    f = grid()
    s = 1e3 / f ** 2
    assert nz.density_at(f, s, 1.2345e9) == pytest.approx(1e3 / 1.2345e9 ** 2, rel=1e-12)
    assert nz.density_at(f, s, f[40]) == s[40]
    with pytest.raises(nz.NoiseError):
        nz.density_at(f, s, 1e12 * (1 + 1e-6))


# ---------------------------------------------------------------- trnoise_amplitude

def test_trnoise_amplitude_by_hand():
    # sqrt(2.4e-18 / (2 * 5e-12)) = sqrt(2.4e-7)
    assert nz.trnoise_amplitude(2.4e-18, 5e-12) == pytest.approx(4.898979e-4, rel=1e-6)
    # a factor of 4 in density is a factor of 2 in NA; halving NT raises NA by sqrt(2)
    assert nz.trnoise_amplitude(4 * 2.4e-18, 5e-12) == pytest.approx(2 * 4.898979e-4, rel=1e-6)
    assert nz.trnoise_amplitude(2.4e-18, 2.5e-12) == pytest.approx(
        math.sqrt(2) * 4.898979e-4, rel=1e-6)


@pytest.mark.parametrize("s_in,nt,ok", [
    (1e-30, 5e-12, True), (0.0, 5e-12, False), (-1e-30, 5e-12, False),
    (1e-18, 1e-18, True), (1e-18, 0.0, False), (1e-18, -5e-12, False),
    (float("nan"), 5e-12, False), ("junk", 5e-12, False),
])
def test_trnoise_amplitude_limits(s_in, nt, ok):
    if ok:
        assert nz.trnoise_amplitude(s_in, nt) > 0
    else:
        with pytest.raises(nz.NoiseError):
            nz.trnoise_amplitude(s_in, nt)


# ---------------------------------------------------------------- rms, band_rms

def test_rms_of_a_sine_with_offset_on_even_and_uneven_steps():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.7 + 3e-3 * np.sin(2 * np.pi * 5e6 * t)
    assert nz.rms(t, v) == pytest.approx(3e-3 / math.sqrt(2), rel=1e-6)
    # ten times as many points in the first half, which holds 3 mV and the second half 1 mV (two
    # periods each): by time, sqrt((3^2 + 1^2) / 4) mV; a plain mean over the samples leans to
    # the first half (2.03 mV)
    tu = np.unique(np.concatenate((np.linspace(0, 0.5e-6, 100001),
                                   np.linspace(0.5e-6, 1e-6, 10001))))
    vu = 0.7 + np.where(tu < 0.5e-6, 3e-3, 1e-3) * np.sin(2 * np.pi * 4e6 * tu)
    assert nz.rms(tu, vu) == pytest.approx(math.sqrt(2.5) * 1e-3, rel=1e-4)
    assert np.std(vu) == pytest.approx(math.sqrt((10 * 4.5 + 0.5) / 11) * 1e-3, rel=0.01)


@pytest.mark.parametrize("garble", ["one", "unsorted", "nan", "length"])
def test_rms_garbled_waveforms_fail(garble):
    t = np.linspace(0, 1e-9, 11)
    v = np.sin(t * 1e10)
    if garble == "one":
        t, v = t[:1], v[:1]
    elif garble == "unsorted":
        t[3] = t[2]
    elif garble == "nan":
        v[4] = np.nan
    elif garble == "length":
        v = v[:-1]
    with pytest.raises(nz.NoiseError):
        nz.rms(t, v)
    with pytest.raises(nz.NoiseError):
        nz.band_rms(t, v, 1e9, 2e9)


def _tones(freqs, amps, span=32e-9, n=6400):
    t = np.arange(n + 1) * (span / n)
    v = sum(a * np.cos(2 * np.pi * f * t + 0.3) for f, a in zip(freqs, amps))
    return t, v + 1.5


def test_band_rms_keeps_the_tones_in_the_band_only():
    span = 32e-9
    f1, f2 = 1 / span, 20 / span
    t, v = _tones([10 / span, 50 / span], [2e-3, 5e-3])
    assert nz.band_rms(t, v, f1, f2) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-9)
    # a tone on the band's edge counts; one bin past it does not
    t, v = _tones([20 / span, 21 / span], [2e-3, 5e-3])
    assert nz.band_rms(t, v, f1, f2) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-9)
    t, v = _tones([1 / span], [1e-3])
    assert nz.band_rms(t, v, f1, f2) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)


def test_band_rms_over_all_bins_is_the_samples_std():
    rng = np.random.default_rng(3)
    t = np.arange(1001) * 1e-12
    v = rng.normal(0, 1e-3, t.size)
    span = t[-1] - t[0]
    assert nz.band_rms(t, v, 1 / span, 500 / span) == pytest.approx(np.std(v[:-1]), rel=1e-9)


def test_band_rms_on_uneven_steps():
    span = 32e-9
    t = np.unique(np.concatenate((np.linspace(0, span / 2, 40001),
                                  np.linspace(span / 2, span, 20001))))
    v = 2e-3 * np.cos(2 * np.pi * (10 / span) * t)
    assert nz.band_rms(t, v, 1 / span, 20 / span) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("f1_scale,f2_scale,ok", [
    (1.0, 1.0, True),
    (1 - 1e-6, 1.0, False),   # under the window's lowest bin
    (1.0, 1 + 1e-6, False),   # over the Nyquist frequency
])
def test_band_rms_limits(f1_scale, f2_scale, ok):
    span, n = 32e-9, 6400
    t, v = _tones([10 / span], [1e-3], span, n)
    f1, f2 = f1_scale / span, f2_scale * n / (2 * span)
    if ok:
        assert nz.band_rms(t, v, f1, f2) > 0
    else:
        with pytest.raises(nz.NoiseError):
            nz.band_rms(t, v, f1, f2)


# ---------------------------------------------------------------- corner_frequency

def test_corner_of_a_one_pole():
    f = grid(1e7, 1e12)
    g = 3 / np.abs(1 + 1j * f / 11.6e9)
    assert nz.corner_frequency(f, g, 1e9) == pytest.approx(
        11.6e9 * math.sqrt(1 + (1e9 / 11.6e9) ** 2), rel=3e-3)


def test_corner_takes_the_first_crossing_above_the_reference():
    f = grid(1e7, 1e12)
    # flat, a dip to 0.4 (power) near 5 GHz, back to 1, then a pole at 30 GHz
    g2 = 1 / (1 + (f / 30e9) ** 2)
    g2 = np.where((f > 4e9) & (f < 6e9), 0.4, g2)
    got = nz.corner_frequency(f, np.sqrt(g2), 1e9)
    assert 3.5e9 < got < 4.5e9


@pytest.mark.parametrize("floor,ok", [(0.49, True), (0.51, False)])
def test_corner_needs_a_3db_fall(floor, ok):
    f = grid(1e7, 1e12)
    g2 = np.maximum(1 / (1 + (f / 10e9) ** 2), floor)
    if ok:
        assert nz.corner_frequency(f, np.sqrt(g2), 1e9) > 1e10
    else:
        with pytest.raises(nz.NoiseError):
            nz.corner_frequency(f, np.sqrt(g2), 1e9)


# ---------------------------------------------------------------- ratio, stat_spread

def test_ratio_and_its_limits():
    assert nz.ratio(1.25, 1.0) == 1.25
    assert nz.ratio(0.8, 1.0) == 0.8
    for a, b in [(1.0, 0.0), (-1.0, 1.0), (1.0, -1e-9), (float("nan"), 1.0), (1.0, "x")]:
        with pytest.raises(nz.NoiseError):
            nz.ratio(a, b)


def test_stat_spread_of_a_flat_band_counts_its_bins():
    f = grid()
    s = np.full(f.size, 1e-18)
    # bins 1..10 of a 10 ns window lie in [100 MHz, 1 GHz]: 1 / (2 sqrt(10))
    assert nz.stat_spread(f, s, 1e-8, 1e8, 1e9) == pytest.approx(0.5 / math.sqrt(10), rel=1e-9)
    # just under 1 GHz: bin 10 is out
    assert nz.stat_spread(f, s, 1e-8, 1e8, 1e9 * (1 - 1e-6)) == pytest.approx(
        0.5 / math.sqrt(9), rel=1e-9)
    with pytest.raises(nz.NoiseError):
        nz.stat_spread(f, s, 1e-8, 1.01e8, 1.99e8)  # no bin in the band


# ---------------------------------------------------------------- the deck's figure file

DECK_TEXT = """noise2.fm_hz = 1.000000e+09
noise2.s_in = 2.402500e-18
noise2.na_v = {na:.6e}
noise2.nt_s = 5.000000e-12
noise2.t_skip_s = 2.000000e-10
noise2.t_meas_s = 3.200000e-08
noise2.trip_ofs_v = 1.000000e-08
noise2.vd_trip_v = {vd:.6e}
"""


def test_deck_figures_read_with_plot_prefixes(tmp_path):
    p = tmp_path / "noise_deck.txt"
    p.write_text(DECK_TEXT.format(na=3.1e-4, vd=3e-8))
    got = nz.read_deck_figures(p)
    assert got["na_v"] == 3.1e-4 and got["t_meas_s"] == 3.2e-8


@pytest.mark.parametrize("text", [
    DECK_TEXT.format(na=3.1e-4, vd=3e-8).replace("noise2.na_v", "noise2.nx_v"),  # a key missing
    DECK_TEXT.format(na=3.1e-4, vd=3e-8) + "this is not a figure\n",
    DECK_TEXT.format(na=3.1e-4, vd=3e-8).replace("5.000000e-12", "5p"),
    DECK_TEXT.format(na=3.1e-4, vd=3e-8).replace("5.000000e-12", "nan"),
])
def test_garbled_deck_figures_fail(tmp_path, text):
    p = tmp_path / "noise_deck.txt"
    p.write_text(text)
    with pytest.raises(nz.NoiseError):
        nz.read_deck_figures(p)
    with pytest.raises(nz.NoiseError):
        nz.read_deck_figures(tmp_path / "absent.txt")


# ---------------------------------------------------------------- main on a made-up run folder

E_IN = 1.55e-9          # input-referred density, V/rtHz
A_PRE, F_PRE = 4.0, 11e9   # preamp gain and pole
A_LAT, F_LAT = 3.0, 12e9   # track stage gain and pole
NT, T_SKIP, T_MEAS = 5e-12, 0.2e-9, 32e-9


def _ascii_raw(name, flags, variables, points):
    """One plot in ngspice's ASCII raw format: variables [(name, type)], points [n][nvars]."""
    lines = ["Title: noise post-script test case", "Date: today", f"Plotname: {name}",
             f"Flags: {flags}", f"No. Variables: {len(variables)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(variables)]
    lines.append("Values:")
    for k, row in enumerate(points):
        for i, x in enumerate(row):
            cell = f"{x.real:.15e},{x.imag:.15e}" if flags == "complex" else f"{x:.15e}"
            lines.append(f"{k if i == 0 else ''}\t{cell}")
    return "\n".join(lines) + "\n"


def _plots(na_scale=1.0, total_scale=1.0, t_end=T_SKIP + T_MEAS, lat_floor=0.0, skip=()):
    """The plots and deck file of a made-up run: {plot name: raw text}, deck text."""
    f = grid(1e7, 1e12)
    h = A_PRE / (1 + 1j * f / F_PRE)
    g = A_LAT / (1 + 1j * f / F_LAT)
    g = np.where(np.abs(g) < lat_floor * A_LAT, lat_floor * A_LAT, g)
    out = {}
    out["op"] = _ascii_raw("Operating Point", "real", [("v(c)", "voltage"), ("v(e)", "voltage")],
                           [[2.1, 1.0]])
    onoise = E_IN * np.abs(h)
    out["spec"] = _ascii_raw("Noise Spectral Density Curves", "real",
                             [("frequency", "frequency"), ("inoise_spectrum", "voltage-density"),
                              ("onoise_spectrum", "voltage-density")],
                             [[fk, E_IN, o] for fk, o in zip(f, onoise)])
    total = E_IN * A_PRE * math.sqrt(F_PRE * (math.atan(f[-1] / F_PRE) - math.atan(f[0] / F_PRE)))
    out["total"] = _ascii_raw("Integrated Noise", "real",
                              [("v(onoise_total)", "voltage"), ("v(inoise_total)", "voltage")],
                              [[total * total_scale, 1e-5]])
    out["ac"] = _ascii_raw("AC Analysis", "complex",
                           [("frequency", "frequency"), ("v(xdut.op)", "voltage"),
                            ("v(xdut.on)", "voltage"), ("v(xdut.lp)", "voltage"),
                            ("v(xdut.ln)", "voltage")],
                           [[complex(fk), hk / 2, -hk / 2, gk * hk / 2, -gk * hk / 2]
                            for fk, hk, gk in zip(f, h, g)])
    # the transient: Gaussian samples of one-sided density E_IN^2 (2 sigma^2 dt = E_IN^2) through
    # the preamp's pole, circularly in the frequency domain
    n = int(round(t_end / NT)) + 1
    t = np.arange(n) * NT
    rng = np.random.default_rng(16)
    w = rng.normal(0.0, E_IN / math.sqrt(2 * NT), n)
    fk = np.fft.rfftfreq(n, NT)
    x = np.fft.irfft(np.fft.rfft(w) * A_PRE / (1 + 1j * fk / F_PRE), n)
    vc = np.full(n, 2.0)
    vc[100] = 2.2  # the largest VCE, 1.2 V, lies in the transient
    out["tran"] = _ascii_raw("Transient Analysis", "real",
                             [("time", "time"), ("v(xdut.op)", "voltage"),
                              ("v(xdut.on)", "voltage"), ("v(c)", "voltage"), ("v(e)", "voltage")],
                             [[tk, 2.3 + xk / 2, 2.3 - xk / 2, ck, 1.0]
                              for tk, xk, ck in zip(t, x, vc)])
    for k in skip:
        out.pop(k)
    na = nz.trnoise_amplitude(E_IN ** 2, NT) * na_scale
    return out, na


def _folder(tmp_path, netlist="run.sp", vd=3e-8, **kw):
    plots, na = _plots(**kw)
    (tmp_path / "noise.raw").write_text("".join(plots.values()))
    (tmp_path / "noise_deck.txt").write_text(
        DECK_TEXT.format(na=na, vd=vd).replace("2.402500e-18", f"{E_IN ** 2:.6e}"))
    (tmp_path / "run.sp").write_text((CASES / netlist).read_text())
    return tmp_path


def _main(folder, capsys):
    code = nz.main([str(folder)])
    out, err = capsys.readouterr()
    figures = dict((k, float(v)) for k, v in (ln.split(" = ") for ln in out.splitlines()))
    return code, figures, err


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return _folder(tmp_path_factory.mktemp("good"))


def test_main_on_a_good_run(good, capsys):
    code, fig, err = _main(good, capsys)
    assert code == 0, err
    # the band: 1/T up to the track stage's -3 dB frequency (referred to fm = 1 GHz)
    assert fig["band_lo_hz"] == pytest.approx(1 / T_MEAS)
    assert fig["band_hi_hz"] == pytest.approx(F_LAT * math.sqrt(1 + (1e9 / F_LAT) ** 2), rel=3e-3)
    want = E_IN * A_PRE * math.sqrt(F_PRE * (math.atan(fig["band_hi_hz"] / F_PRE)
                                             - math.atan(1 / T_MEAS / F_PRE)))
    assert fig["noise_rms_v"] == pytest.approx(want, rel=2e-3)
    assert fig["na_v"] == pytest.approx(E_IN / math.sqrt(2 * NT), rel=1e-5)
    assert fig["s_in_v2_hz"] == pytest.approx(E_IN ** 2, rel=1e-5)
    # the transient's band rms matches within its statistical spread
    assert 1.5 < fig["ratio_stat_pct"] < 4
    assert abs(fig["trnoise_ratio"] - 1) < 5 * fig["ratio_stat_pct"] / 100
    assert fig["tran_rms_wide_v"] > fig["tran_rms_v"]
    assert fig["vce_max_v"] == pytest.approx(1.2)
    assert fig["trip_offset_mv"] == pytest.approx(1e-5)


@pytest.mark.parametrize("scale,ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_deck_na_within_1pct_of_the_function(tmp_path, capsys, scale, ok):
    code, fig, err = _main(_folder(tmp_path, na_scale=scale), capsys)
    assert (code == 0) is ok, err
    assert bool(fig) is ok


@pytest.mark.parametrize("vd_frac,ok", [(0.009, True), (0.011, False), (-0.011, False)])
def test_op_must_sit_at_the_trip(tmp_path, capsys, vd_frac, ok):
    # the band's noise rms of the made-up run, about 0.59 mV
    plots_rms = E_IN * A_PRE * math.sqrt(F_PRE * (math.atan(12.04e9 / F_PRE)
                                                  - math.atan(1 / T_MEAS / F_PRE)))
    code, fig, err = _main(_folder(tmp_path, vd=vd_frac * plots_rms), capsys)
    assert (code == 0) is ok, err


@pytest.mark.parametrize("kw", [
    dict(total_scale=1.03),                  # the integral disagrees with ngspice's total
    dict(t_end=T_SKIP + 0.9 * T_MEAS),       # the transient ends before the window does
    dict(lat_floor=0.75),                    # the track stage never falls 3 dB
    dict(skip=("ac",)), dict(skip=("tran",)), dict(skip=("spec",)), dict(skip=("total",)),
    dict(netlist="no_npn.sp"),               # the VCE meter finds no npn13G2
    dict(netlist="other_nodes.sp"),          # nor the collector of the one it finds
])
def test_bad_runs_fail_with_no_figure(tmp_path, capsys, kw):
    code, fig, err = _main(_folder(tmp_path, **kw), capsys)
    assert code == 1 and fig == {}
    assert err.startswith("noise: error: ") and len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("name", ["noise.raw", "noise_deck.txt", "run.sp"])
def test_missing_inputs_fail(good, tmp_path, capsys, name):
    for f in good.iterdir():
        if f.name != name:
            (tmp_path / f.name).write_bytes(f.read_bytes())
    code, fig, err = _main(tmp_path, capsys)
    assert code == 1 and fig == {} and "error" in err


def test_garbled_raw_fails(good, tmp_path, capsys):
    for f in good.iterdir():
        (tmp_path / f.name).write_bytes(f.read_bytes())
    raw = tmp_path / "noise.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    code, fig, err = _main(tmp_path, capsys)
    assert code == 1 and fig == {}
    code, fig, err = _main(tmp_path / "absent", capsys)
    assert code == 1 and fig == {}
    assert nz.main([]) == 1


# ---------------------------------------------------------------- ngspice: the hand checks

def _noise_run(folder, body, f_lo, f_hi):
    """An ngspice .noise of `body` (output v(out), input source iin), 40 points a decade; ->
    (frequency, onoise density, ngspice's onoise_total)."""
    text = ("noise hand check\n" + body + "\n.control\nset num_threads=1\n"
            f"noise v(out) iin dec 40 {f_lo:g} {f_hi:g}\nwrite noise.raw all\nset appendwrite\n"
            "setplot previous\nwrite noise.raw all\n.endc\n.end\n")
    kitsim.run(text, folder)
    plots = vce.read_raw(Path(folder) / "noise.raw")
    spec = [p for p in plots if p.name == "Noise Spectral Density Curves"][0]
    total = [p for p in plots if p.name == "Integrated Noise"][0]
    return (spec.vectors["frequency"].real, spec.vectors["onoise_spectrum"].real,
            float(total.vectors["v(onoise_total)"][0].real))


def test_resistor_4ktr_over_a_known_band(tmp_path):
    # a 1 kohm resistor at 27 C fed by a noiseless current source: 4kTR flat at its node
    f, e, total = _noise_run(tmp_path, "iin 0 out dc 0 ac 1\nr1 out 0 1k\n.temp 27", 1e3, 1e9)
    four_ktr = 4 * K_B * 300.15 * 1e3
    assert e[0] ** 2 == pytest.approx(four_ktr, rel=1e-3)
    f1, f2 = 1.5e6, 2.5e8  # off the grid
    got = math.sqrt(nz.integrate_psd(f, e ** 2, f1, f2))
    assert got == pytest.approx(math.sqrt(four_ktr * (f2 - f1)), rel=0.01)
    assert math.sqrt(nz.integrate_psd(f, e ** 2, f[0], f[-1])) == pytest.approx(total, rel=0.01)


def test_resistor_with_a_capacitor_over_a_known_band(tmp_path):
    # 1 kohm || 1 pF: 4kTR / (1 + (f/fc)^2), fc = 159 MHz; over [10 MHz, 5 GHz] the integral is
    # 4kTR fc (atan(f2/fc) - atan(f1/fc))
    f, e, total = _noise_run(tmp_path, "iin 0 out dc 0 ac 1\nr1 out 0 1k\nc1 out 0 1p\n.temp 27",
                             1e3, 1e11)
    four_ktr = 4 * K_B * 300.15 * 1e3
    fc = 1 / (2 * math.pi * 1e3 * 1e-12)
    f1, f2 = 1e7, 5e9
    want = math.sqrt(four_ktr * fc * (math.atan(f2 / fc) - math.atan(f1 / fc)))
    assert math.sqrt(nz.integrate_psd(f, e ** 2, f1, f2)) == pytest.approx(want, rel=0.01)
    assert math.sqrt(nz.integrate_psd(f, e ** 2, f[0], f[-1])) == pytest.approx(total, rel=0.01)


# ---------------------------------------------------------------- ngspice: the trnoise sizing

def test_trnoise_sizing_into_an_rc_matches_the_density(tmp_path):
    # S = 1e-16 V^2/Hz, NT = 10 ps: NA from the function; R = 1 kohm, C = 318.3 fF, fc = 500 MHz
    # (fc NT = 0.005: the trnoise's sinc^4 takes 0.7 % off the rms through a one pole).
    # Expected rms sqrt(S (pi/2) fc) = 280 uV. Window 1.1 us after 10 ns of settling: the rms of
    # one-pole noise reads within 1 / (2 sqrt(pi fc T)) = 1.2 % (one sigma). ngspice's Gaussian
    # draws scatter besides: the rms of 10^6 draws of a trnoise(1m 10p) source read 0.9895,
    # 0.9899, 1.0022 and 1.0056 mV in four runs (far more than the 0.07 % of independent
    # draws), so 1 % more is added in quadrature. Five sigma and the sinc^4 loss make the
    # tolerance (8.5 %), far tighter than the factor sqrt(2) of a density taken two-sided or
    # an NT left out.
    s, nt, r, c = 1e-16, 10e-12, 1e3, 1 / (2 * math.pi * 1e3 * 500e6)
    fc = 1 / (2 * math.pi * r * c)
    na = nz.trnoise_amplitude(s, nt)
    skip, span = 10e-9, 1.1e-6
    text = (f"trnoise sizing check\n.option seed=5\n.option interp\n"
            f"vn a 0 dc 0 trnoise({na:.6e} {nt:g} 0 0)\nr1 a b {r:g}\nc1 b 0 {c:.6e}\n"
            f".control\nset num_threads=1\ntran {nt:g} {skip + span:g}\n"
            "write rc.raw v(b)\n.endc\n.end\n")
    kitsim.run(text, tmp_path)
    tran = vce.read_raw(tmp_path / "rc.raw")[0]
    t, v = tran.vectors["time"].real, tran.vectors["v(b)"].real
    keep = t >= skip
    got = nz.rms(t[keep], v[keep])
    want = math.sqrt(s * math.pi / 2 * fc)
    sigma = math.hypot(1 / (2 * math.sqrt(math.pi * fc * span)), 0.01)
    assert abs(got / want - 1) < 5 * sigma + 0.007, (got, want)
