import math
import pathlib

import numpy as np
import pytest
from scipy import signal

from hoyladder import measure, model

FREQ = np.logspace(-2, 1, 3001)  # normalised to the ripple edge at 1
SWEEP = np.logspace(4, 8.3, 88)  # Hz, as the block runs sweep


def cheby_cutoff(edge=1.0):
    numerator, denominator = signal.cheby1(3, 1, 2 * math.pi * edge, analog=True)
    _, h = signal.freqs(numerator, denominator, worN=2 * math.pi * FREQ)
    return measure.cutoff(FREQ, h)


def test_ideal_ladder_is_the_chebyshev_lowpass():
    h = model.ideal().response(FREQ)
    assert abs(model.ideal().response([1e-6])[0]) == pytest.approx(0.5, rel=1e-6)
    assert measure.cutoff(FREQ, h) == pytest.approx(cheby_cutoff(), rel=1e-3)
    assert measure.ripple(FREQ, h, measure.cutoff(FREQ, h), start=FREQ[0], edge=1 / measure.cutoff(FREQ, h)) \
        == pytest.approx(1.0, abs=0.02)


def test_doubling_every_capacitance_halves_the_cutoff():
    single = measure.cutoff(FREQ, model.ideal().response(FREQ))
    double = measure.cutoff(FREQ, model.ideal(c_scale=2.0).response(FREQ))
    assert double == pytest.approx(single / 2, rel=1e-3)


def edge_peak(t):
    h = np.abs(model.ideal(t=t).response(FREQ))
    band = (FREQ > 0.5) & (FREQ < 1.05)
    return h[band].max()


@pytest.mark.parametrize("position", [0, 1, 2])
def test_cancellation_gain_moves_the_peak_at_the_band_edge(position):
    def with_t(value):
        t = [1.0, 1.0, 1.0]
        t[position] = value
        return edge_peak(tuple(t))

    assert with_t(1.03) > with_t(1.0) > with_t(0.97)


def synthetic_integrator(freq, g_a=0.65e-3, c_a=140e-15, gm=65e-6, gm_ab=0.64e-3, g_b=0.45e-3, c_b=6.7e-12,
                         tau_b=0.18e-9, c_ab=18e-15, c_fb=12e-15, copy=0.77e-3, delay=0.12e-9):
    """Node voltages of a known two-node integrator for a unit current at A and at B, and its copy current."""
    s = 2j * np.pi * freq
    y_a = g_a + s * c_a
    y_b = g_b + s * c_b / (1 + s * tau_b)
    g_ab = gm_ab - s * c_ab
    g_fb = gm - s * c_fb
    det = y_a * y_b - g_fb * g_ab
    first = (y_b / det, -g_ab / det)        # unit current into A
    second = (-g_fb / det, y_a / det)       # unit current into B
    current = -copy / (1 + s * delay) * second[1]
    return first, second, current


def test_fit_recovers_a_known_integrator():
    first, second, current = synthetic_integrator(SWEEP)
    integ = model.fit_integrator("integ1", SWEEP, first, second, {"to2": current}, 0.5, (1e6, 60e6))
    assert integ.gm == pytest.approx(65e-6, rel=1e-3)
    assert integ.gm_ab == pytest.approx(0.64e-3, rel=1e-3)
    assert integ.g_a == pytest.approx(0.65e-3, rel=1e-3)
    assert integ.c_a == pytest.approx(140e-15, rel=2e-2)
    assert integ.c_b == pytest.approx(6.7e-12, rel=1e-2)
    assert integ.tau_b == pytest.approx(0.18e-9, rel=5e-2)
    assert integ.c_ab == pytest.approx(18e-15, rel=2e-2)
    assert integ.c_fb == pytest.approx(12e-15, rel=2e-2)
    assert integ.copies["to2"] == pytest.approx(0.77e-3, rel=1e-3)
    assert integ.delays["to2"] == pytest.approx(0.12e-9, rel=2e-2)
    # the own copy is half the listed copy, and the rest of the conductance at B is the core's
    assert integ.g_own == pytest.approx(0.385e-3, rel=1e-3)
    assert integ.g_d == pytest.approx(0.45e-3 - 0.385e-3, rel=1e-2)


def test_swapped_injection_runs_do_not_fit_as_the_same_integrator():
    first, second, current = synthetic_integrator(SWEEP)
    with pytest.raises(model.ModelError):
        # A and B exchanged: the cell would have a negative integrating capacitance
        model.fit_integrator("integ1", SWEEP, second, first, {"to2": current}, 0.5, (1e6, 60e6))


def test_itov_and_vtoi_fits_know_their_answers():
    s = 2j * np.pi * SWEEP
    z = -5600 / (1 + 1.9e-9 * s + 1.4e-18 * s * s)
    itov = model.fit_itov(SWEEP, z, (1e6, 60e6))
    assert itov.z == pytest.approx(-5600, rel=1e-6)
    assert itov.a1 == pytest.approx(1.9e-9, rel=1e-3)
    assert itov.a2 == pytest.approx(1.4e-18, rel=1e-2)
    current = -177e-6 / (1 + 0.35e-9 * s)
    vtoi = model.fit_vtoi(SWEEP, current, (1e6, 60e6))
    assert vtoi.gv == pytest.approx(-177e-6, rel=1e-6)
    assert vtoi.tau_v == pytest.approx(0.35e-9, rel=1e-3)


def test_missing_or_garbled_block_results_fail():
    first, second, current = synthetic_integrator(SWEEP)
    window = (1e6, 60e6)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, first, second, {}, 0.5, window)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, first, second, {"to2": np.array([])}, 0.5, window)
    garbled = (first[0].copy(), first[1])
    garbled[0][10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, garbled, second, {"to2": current}, 0.5, window)
    with pytest.raises(model.ModelError):
        # one run twice: the runs are not independent
        model.fit_integrator("integ1", SWEEP, first, first, {"to2": current}, 0.5, window)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP[::-1], first, second, {"to2": current}, 0.5, window)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, first, second, {"to2": current}, 0.5, (300e6, 400e6))
    with pytest.raises(model.ModelError):
        model.fit_itov(SWEEP[:5], np.ones(5), window)
    with pytest.raises(model.ModelError):
        model.fit_vtoi(SWEEP, np.full(SWEEP.size, np.inf), window)


def test_model_cutoff_follows_the_fitted_parameters():
    # a ladder built from synthetic block results sits where its capacitances put it
    ladder = model.ideal(f_edge=18.26e6)
    ladder.integ2.c_b *= 1.1
    h_slow = ladder.response(SWEEP)
    h_nominal = model.ideal(f_edge=18.26e6).response(SWEEP)
    assert measure.cutoff(SWEEP, h_slow) < measure.cutoff(SWEEP, h_nominal)


# noise at OUT

NOISE_SWEEP = np.logspace(0, 10, 41)  # Hz, wider than every band below


def quiet(**sources):
    """Densities over NOISE_SWEEP, negligible except for the sources given (white, A/rtHz or V/rtHz)."""
    densities = {name: np.full(NOISE_SWEEP.size, 1e-30) for name in model.NOISE_SOURCES}
    for name, value in sources.items():
        densities[name] = np.full(NOISE_SWEEP.size, value)
    return densities


def test_white_current_at_b2_gives_the_hand_integrated_rms():
    # the ideal ladder from B2 to OUT is -(1 + s c1) / (c1 c2 c3 s^3 + c2 (c1 + c3) s^2 + (c1 + c2 + c3) s + 2), whose
    # squared magnitude integrates over all frequencies (Hz) to (2 c1^2 + d2) / (8 (d1 d2 - 2 d3)) in those coefficients
    edge = 1e6
    c1, c2, c3 = (g / (2 * math.pi * edge) for g in model.G_VALUES)
    d1, d2, d3 = c1 + c2 + c3, c2 * (c1 + c3), c1 * c2 * c3
    expected = 3e-12 * math.sqrt((2 * c1 ** 2 + d2) / (8 * (d1 * d2 - 2 * d3)))
    total, shares = model.ideal(f_edge=edge).band_noise(NOISE_SWEEP, quiet(b2=3e-12), 1.0, 1e10)
    assert total == pytest.approx(expected, rel=1e-3)
    assert shares["b2"] == pytest.approx(expected, rel=1e-3)
    assert shares["b1"] < 1e-6 * expected


def test_white_voltage_at_out_reaches_out_unchanged():
    total, shares = model.ideal(f_edge=1e6).band_noise(NOISE_SWEEP, quiet(out=50e-9), 1e3, 60e6)
    assert total == pytest.approx(50e-9 * math.sqrt(60e6 - 1e3), rel=1e-6)
    assert shares["out"] == pytest.approx(total, rel=1e-9)


def test_sources_add_in_power():
    ladder = model.ideal(f_edge=1e6)
    alone = [ladder.band_noise(NOISE_SWEEP, quiet(**{name: 2e-12}), 1e3, 3e6)[0] for name in ("b1", "b3")]
    both, _ = ladder.band_noise(NOISE_SWEEP, quiet(b1=2e-12, b3=2e-12), 1e3, 3e6)
    assert both == pytest.approx(math.hypot(*alone), rel=1e-6)


def realistic_ladder():
    """The ideal ladder at 18.26 MHz with every parasitic term of the block fits set."""
    ladder = model.ideal(f_edge=18.26e6)
    ladder.vtoi.tau_v = 0.35e-9
    ladder.itov.a1, ladder.itov.a2 = 1.9e-9, 1.4e-18
    for integ in (ladder.integ1, ladder.integ2, ladder.integ3):
        integ.c_a = integ.c_b / 500
        integ.tau_b = 0.18e-9
        integ.c_ab, integ.c_fb = integ.c_b / 400, integ.c_b / 600
        integ.delays = {name: 0.12e-9 for name in integ.copies}
    ladder.integ2.g_d = 1.02
    return ladder


def test_transfer_from_b1_is_the_response_behind_node_a():
    # vtoi's current enters integ1 at A, so the response is the B1 transfer times -P1 Gv
    for ladder in (model.ideal(f_edge=18.26e6), realistic_ladder()):
        s = 2j * np.pi * SWEEP
        through_b1 = ladder.noise_transfers(SWEEP)["b1"] * -ladder.integ1.node_a(s) * ladder.vtoi.current(s)
        np.testing.assert_allclose(through_b1, ladder.response(SWEEP), rtol=1e-12)


def test_transfer_from_b3_at_dc_is_the_load_end_of_the_ladder():
    # at DC in the ideal ladder a current into B3 or into B1 sees the two unit terminations in parallel
    transfers = model.ideal(f_edge=1e6).noise_transfers([1e-3])
    assert transfers["b3"][0] == pytest.approx(-0.5, rel=1e-6)
    assert transfers["b1"][0] == pytest.approx(-0.5, rel=1e-6)


def test_missing_or_garbled_noise_input_fails():
    ladder = model.ideal(f_edge=1e6)
    band = (1e3, 3e6)
    missing = quiet(b2=1e-12)
    del missing["b3"]
    garbled = quiet(b2=1e-12)
    garbled["b1"][7] = np.nan
    negative = quiet(b2=1e-12)
    negative["out"][3] = -1e-9
    extra = quiet(b2=1e-12)
    extra["b4"] = np.ones(NOISE_SWEEP.size)
    for densities in (missing, garbled, negative, extra, {}, None,
                      {**quiet(), "b2": np.array([])}, {**quiet(), "b2": np.ones(NOISE_SWEEP.size - 1)},
                      {**quiet(), "b2": None}, {**quiet(), "b2": np.ones(NOISE_SWEEP.size) * 1j}):
        with pytest.raises(model.ModelError):
            ladder.band_noise(NOISE_SWEEP, densities, *band)
    with pytest.raises(model.ModelError):
        ladder.band_noise(NOISE_SWEEP[::-1], quiet(), *band)
    with pytest.raises(model.ModelError):
        ladder.band_noise(np.array([]), quiet(), *band)
    with pytest.raises(model.ModelError):
        # a band beyond the runs' sweep
        ladder.band_noise(NOISE_SWEEP, quiet(), 1e3, 2e10)
    with pytest.raises(model.ModelError):
        model.band_rms(NOISE_SWEEP, np.full(NOISE_SWEEP.size, np.nan), *band)
    with pytest.raises(model.ModelError):
        model.band_rms(NOISE_SWEEP, np.ones(5), *band)
    for noise_rms in (0.0, -1e-6, math.nan):
        with pytest.raises(model.ModelError):
            model.dynamic_range_db(noise_rms)


def test_dynamic_range_known_answer():
    # 0.5 V peak over 354 uV rms is 60 dB
    assert model.dynamic_range_db(0.5 / math.sqrt(2) / 1000) == pytest.approx(60.0, abs=1e-9)
    assert model.dynamic_range_db(1e-3, full_scale_rms=1.0) == pytest.approx(60.0, abs=1e-9)


# ripple budget

CASES = pathlib.Path(__file__).parent / "cases"


def delayed_ideal(delay):
    """The ideal ladder at a 1 Hz ripple edge with every copy lagging by delay (s)."""
    ladder = model.ideal()
    for integ in (ladder.integ1, ladder.integ2, ladder.integ3):
        integ.delays = {name: delay for name in integ.copies}
    return ladder


def test_every_term_of_the_ideal_ladder_is_already_ideal():
    budget = model.ripple_budget(model.ideal(), FREQ)
    assert budget["fitted"] == pytest.approx(1.0, abs=0.01)
    for term, value in budget.items():
        assert value == pytest.approx(budget["fitted"], abs=1e-9), term


def test_copy_delays_raise_the_ripple_and_their_term_takes_it_back():
    budget = model.ripple_budget(delayed_ideal(0.004), FREQ)
    assert budget["fitted"] > 1.1
    assert budget["copy delays"] == pytest.approx(model.ripple_budget(model.ideal(), FREQ)["fitted"], abs=1e-9)
    assert budget["bank zero"] == pytest.approx(budget["fitted"], abs=1e-9)


def test_a_bank_zero_offsets_the_delay_that_it_matches():
    lagging = delayed_ideal(0.004)
    offset = model.idealised(lagging, [])
    for integ in (offset.integ1, offset.integ2, offset.integ3):
        integ.tau_b = 0.004
    assert model.ripple_db(offset, FREQ) < model.ripple_db(lagging, FREQ) - 0.05
    assert lagging.integ1.tau_b == 0.0


def test_an_unknown_term_fails():
    with pytest.raises(model.ModelError, match="no term"):
        model.idealised(model.ideal(), ["node B pole"])


def test_ladder_read_back_from_the_model_bench_log_gives_its_printed_ripple():
    text = (CASES / "model_bench_tt.log").read_text()
    for band, printed in (("20m", 1.221), ("5m", 1.046)):
        ladder = model.read_ladder(text, band)
        assert model.ripple_db(ladder, model.BENCH_SWEEP) == pytest.approx(printed, abs=0.005)
    ladder = model.read_ladder(text, "20m")
    assert ladder.integ2.c_b == pytest.approx(11.1757e-12)
    assert ladder.integ3.delays == pytest.approx({"to2": 118e-12, "out": 124e-12})
    assert ladder.integ1.t == pytest.approx(0.9522, abs=1e-6)
    assert ladder.itov.a2 == pytest.approx(2547063e-24)
    assert ladder.vtoi.tau_v == pytest.approx(1 / (2 * math.pi * 428.3e6))


def test_printed_and_read_ladder_agree(capsys):
    from hoyladder import benches

    ladder = model.ideal(f_edge=18.26e6)
    for number, integ in enumerate((ladder.integ1, ladder.integ2, ladder.integ3), start=1):
        integ.gm, integ.gm_ab, integ.g_a = 65e-6 * number, 0.64e-3, 0.65e-3
        integ.g_d = 0.97 * integ.gm * integ.gm_ab / integ.g_a
        integ.c_a, integ.c_ab, integ.c_fb, integ.tau_b = 140e-15 * number, 18e-15, 12e-15, 0.18e-9
        integ.c_b *= 1e-3
        integ.g_own *= 0.39e-3
        integ.copies = {name: 0.6e-3 + 0.1e-3 * index for index, name in enumerate(integ.copies)}
        integ.delays = {name: 0.12e-9 + 0.02e-9 * index for index, name in enumerate(integ.copies)}
    ladder.vtoi = model.Vtoi(-177e-6, 0.37e-9)
    ladder.itov = model.Itov(-5588.4, 1.87e-9, 2.55e-18)
    benches.print_ladder("20m", ladder)
    back = model.read_ladder(capsys.readouterr().out, "20m")
    for first, second in zip((ladder.integ1, ladder.integ2, ladder.integ3), (back.integ1, back.integ2, back.integ3)):
        for key in ("gm", "gm_ab", "g_a", "g_d", "c_a", "c_b", "tau_b", "g_own", "c_ab", "c_fb"):
            assert getattr(second, key) == pytest.approx(getattr(first, key), rel=2e-3, abs=1e-18), (first.name, key)
        assert second.copies == pytest.approx(first.copies, rel=1e-3)
        assert second.delays == pytest.approx(first.delays, rel=1e-2)
    assert back.itov.a1 == pytest.approx(1.87e-9, rel=1e-3)
    assert back.vtoi.gv == pytest.approx(-177e-6, rel=1e-3)


@pytest.mark.parametrize("damage", ["drop integ2", "double integ3", "garble C_B", "wrong T", "no vtoi pole"])
def test_a_damaged_log_fails(damage):
    lines = (CASES / "model_bench_tt.log").read_text().splitlines()
    if damage == "drop integ2":
        lines = [line for line in lines if not line.startswith("20m model integ2")]
    elif damage == "double integ3":
        lines += [line for line in lines if line.startswith("20m model integ3")]
    elif damage == "garble C_B":
        lines = [line.replace("C_B 6.7270 pF", "C_B n/a pF") for line in lines]
    elif damage == "wrong T":
        lines = [line.replace("T 0.9522", "T 0.8522") for line in lines]
    else:
        lines = [line.replace("pole 428.3 MHz", "no pole found") for line in lines]
    with pytest.raises(model.ModelError):
        model.read_ladder("\n".join(lines), "20m")


def test_the_one_db_chebyshev_sits_at_one_db_in_the_bench_window():
    numerator, denominator = signal.cheby1(3, 1, 1.0, analog=True)
    scale = denominator[3] ** (1 / 3)
    assert model.all_pole_ripple_db(denominator[1] / scale, denominator[2] / scale ** 2) == pytest.approx(1.0, abs=2e-3)
    # the 0.5 dB design droops past its ripple edge inside the window, the 2 dB design shows its full ripple
    for ripple, least in ((0.5, 1.15), (2.0, 1.95)):
        numerator, denominator = signal.cheby1(3, ripple, 1.0, analog=True)
        scale = denominator[3] ** (1 / 3)
        assert model.all_pole_ripple_db(denominator[1] / scale, denominator[2] / scale ** 2) > least


def test_no_third_order_all_pole_lowpass_does_much_better_than_one_db():
    floor, a, b = model.third_order_floor()
    assert 0.98 < floor < 1.0
    for da, db in ((0.02, 0), (-0.02, 0), (0, 0.02), (0, -0.02)):
        assert model.all_pole_ripple_db(a * (1 + da), b * (1 + db)) > floor


def test_element_values_of_the_ideal_ladder_are_the_prototype():
    elements = model.element_values(model.ideal(f_edge=18.26e6))
    assert elements == pytest.approx({"c1": 2.0236, "l2 from loop 1-2": 0.9941, "l2 from loop 2-3": 0.9941, "c3": 2.0236})


def test_element_values_follow_each_error():
    wide = model.ideal()
    wide.integ2.c_b *= 1.03
    elements = model.element_values(wide)
    assert elements["l2 from loop 1-2"] == pytest.approx(1.03 * 0.9941)
    assert elements["l2 from loop 2-3"] == pytest.approx(1.03 * 0.9941)
    assert elements["c1"] == pytest.approx(2.0236)

    # a weak mirror at node A lengthens only the loop that enters there, and a strong termination only its own end
    for number, longer in ((2, "l2 from loop 1-2"), (3, "l2 from loop 2-3")):
        weak = model.ideal()
        getattr(weak, f"integ{number}").gm_ab = 0.98
        elements = model.element_values(weak)
        other = ({"l2 from loop 1-2", "l2 from loop 2-3"} - {longer}).pop()
        assert elements[longer] == pytest.approx(0.9941 / 0.98)
        assert elements[other] == pytest.approx(0.9941)
    for number, larger in ((1, "c3"), (3, "c1")):
        strong = model.ideal()
        getattr(strong, f"integ{number}").g_own = 1.032
        elements = model.element_values(strong)
        assert elements[larger] > 2.0236 * 1.015
        assert elements[larger] * elements[({"c1", "c3"} - {larger}).pop()] == pytest.approx(2.0236 ** 2)


def test_element_values_need_a_working_ladder():
    for number, key in ((1, "g_own"), (3, "g_own"), (2, "c_b"), (3, "g_a")):
        broken = model.ideal()
        setattr(getattr(broken, f"integ{number}"), key, 0.0)
        with pytest.raises(model.ModelError):
            model.element_values(broken)


def test_itov_load_is_taken_at_the_ripple_edge():
    ladder = model.ideal()
    ladder.itov = model.Itov(-5588.4, 1e-9, 2e-18)
    assert model.itov_load(ladder, "20m") == pytest.approx((0.01826, 2e-18 * 18.26e6 ** 2))
    assert model.itov_load(ladder, "5m") == pytest.approx((0.00457, 2e-18 * 4.57e6 ** 2))


def test_a_slow_output_stage_raises_the_floor():
    floor = model.third_order_floor()[0]
    assert model.third_order_floor((0.0, 0.0))[0] == pytest.approx(floor, abs=1e-3)
    # itov's closed loop as the model bench fits it at tt in the 20 MHz range
    loaded = model.third_order_floor((0.0344, 0.0008))[0]
    assert floor + 0.003 < loaded < floor + 0.01
    for load in ((-0.01, 0.0), (0.03, float("nan"))):
        with pytest.raises(model.ModelError):
            model.third_order_floor(load)
