import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pitmix import model

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OMEGA = 1e10
CT = 1e-12
GM = OMEGA * CT          # gm / (omega Ct) of 1


def matched_network(ra=1e15, r_lg=0.0, r_ls=0.0):
    """Lossless input matched to 50 ohm at OMEGA: gm Ls / Ct = Rs and resonance with Ct."""
    ls = model.RS * CT / GM
    lg = 1 / (OMEGA ** 2 * CT) - ls
    return model.InputNetwork(rs=model.RS, lg=lg, r_lg=r_lg or 1e-12, c1=1.0, r_c1=0.0, ra=ra,
                              ct=CT, ls=ls, r_ls=r_ls or 1e-12)


# gain

def test_eq_3_3_known_answer():
    gain = model.incident_gain(model.conversion_gain_eq_3_3(GM, model.RS, OMEGA, CT, model.RS, 0, 0,
                                                            model.RS * CT / GM))
    assert 20 * math.log10(gain) == pytest.approx(-3.92, abs=0.005)


def test_eq_3_3_is_twice_eq_3_2_with_ideal_switches():
    network = matched_network()
    g_m1 = model.transconductance_eq_2_4(network, GM, OMEGA)
    assert abs(g_m1) == pytest.approx(GM / (OMEGA * CT * 2 * model.RS), rel=1e-6)
    general = model.conversion_gain_eq_3_2(g_m1, 2 / math.pi, model.RS)
    thesis = model.conversion_gain_eq_3_3(GM, model.RS, OMEGA, CT, model.RS, 0, 0, network.ls)
    assert general == pytest.approx(thesis, rel=1e-6)


def test_gain_against_incident_voltage_is_not_halved():
    open_circuit = model.conversion_gain_eq_3_3(GM, model.RS, OMEGA, CT, model.RS, 0, 0, model.RS * CT / GM)
    assert 20 * math.log10(open_circuit) == pytest.approx(-3.92 - 6.02, abs=0.01)


def test_eq_2_1_is_real_at_the_match():
    network = matched_network()
    zin = model.zin_eq_2_1(OMEGA, GM, CT, network.lg, 0, network.ls, 0)
    assert zin.real == pytest.approx(model.RS, rel=1e-9)
    assert abs(zin.imag) < 1e-6


def test_loss_in_the_inductors_lowers_the_gain():
    lossless = abs(model.transconductance_eq_2_4(matched_network(), GM, OMEGA))
    lossy = abs(model.transconductance_eq_2_4(matched_network(r_lg=50.0), GM, OMEGA))
    assert lossy / lossless == pytest.approx(100 / 150, rel=1e-6)


def test_current_division_eq_2_8():
    assert model.current_division_eq_2_8(0.03, 0.01) == pytest.approx(0.75)


def test_ideal_switches_commutate_with_two_over_pi():
    phase = np.arange(4000) / 1000
    square = (np.sin(2 * np.pi * phase) > 0).astype(float)
    assert model.commutation_gain(square, 1 - square, periods=4) == pytest.approx(2 / math.pi, rel=1e-3)
    assert model.commutation_gain(1 - square, square, periods=4) == pytest.approx(2 / math.pi, rel=1e-3)


def test_soft_switching_commutates_less():
    phase = np.arange(1000) / 1000
    split = np.tanh(np.sin(2 * np.pi * phase))
    gain = model.commutation_gain(1 + split, 1 - split)
    assert 0.3 < gain < 2 / math.pi - 0.05


def test_commutation_needs_whole_arrays():
    with pytest.raises(model.ModelError):
        model.commutation_gain([1, 0, 1], [0, 1, 0])
    with pytest.raises(model.ModelError):
        model.commutation_gain(np.ones(16), np.full(16, np.nan))


def test_lone_switch_puts_little_conductance_across_the_if():
    both = model.pair_output_conductance(0.02, 1e-3, 0.02, 1e-3, 3e-3)
    assert both == pytest.approx(1e-3)
    lone = model.pair_output_conductance(0.03, 1.2e-3, 0.0, 0.0, 3e-3)
    assert lone < 0.1 * both


# switching pair

def test_eq_3_20_known_answers():
    assert model.v_lo_min_eq_3_20(1e-3, 1e-3, theta=0.0) == pytest.approx(1.0)
    assert model.v_lo_min_eq_3_20(1e-3, 1e-3, theta=0.9) == pytest.approx(0.45 + math.sqrt(0.45 ** 2 + 1))


def test_eq_3_8_known_answer():
    # 4 I_B / (T lambda) = 4 I_B / (2 pi A_LO)
    assert model.mean_transconductance_eq_3_8(2e-3, 0.5, 2.43e9) == pytest.approx(8e-3 / math.pi)


# noise

def test_eq_2_20_known_answers():
    assert model.f_m1_eq_2_20(1, 1, 1, 1, 1, 1, 0, 0, 0, 1, 0) == pytest.approx(2.0)
    assert model.f_m1_eq_2_20(1, 1, 1, 1, 1, 1, 0, 0, 0, 1, 1.25) == pytest.approx(1 + 1 + 0.25 - 0.79 * 0.5)


def test_eq_2_20_with_the_cell_numbers():
    # the Cadd choice of the gm cell: gamma 2, delta 4, alpha 0.8, rg 3 ohm
    f = model.f_m1_eq_2_20(2 * math.pi * 2.45e9, 85e-15, 24e-3, 30e-3, 485e-15, 50, 13.4, 3, 8.7e-9, 2, 4)
    assert f == pytest.approx(1.50, abs=0.01)


def test_eq_2_33_known_answer():
    assert model.f_r_eq_2_33(10, 0, 50) == pytest.approx(1.2)


def test_correlated_gate_noise_counts_by_phase():
    uncorrelated = model.differential_psd(1e-18, 1e-18, 0.0)
    assert uncorrelated == pytest.approx(2e-18)
    assert model.differential_psd(1e-18, 1e-18, -1.0) == pytest.approx(2 * uncorrelated)
    assert model.differential_psd(1e-18, 1e-18, 1.0) == pytest.approx(0.0, abs=1e-30)


def test_garbled_noise_inputs_fail():
    with pytest.raises(model.ModelError):
        model.differential_psd(1e-18, 1e-18, 1.5)
    with pytest.raises(model.ModelError):
        model.differential_psd(-1e-18, 1e-18, 0.0)
    with pytest.raises(model.ModelError):
        model.f_dsb_eq_3_16(1.5, 1.1, 0.0, 1e-17, None)


def test_eq_3_16_counts_both_sidebands():
    gain = 10.0
    source = 2 * 4 * model.BOLTZMANN * model.T0 * model.RS * gain ** 2
    assert model.f_dsb_eq_3_16(1.5, 1.2, 0.05, source, gain) == pytest.approx(1.5 + 0.2 + 0.05 + 1.0)


def test_eq_3_7_known_answer():
    assert model.switch_noise_eq_3_7(1e-3, 1.0, 300) == pytest.approx(8 * model.BOLTZMANN * 300 * 1e-3)


def test_gate_shunt_noise_known_answer():
    assert model.gate_shunt_noise_factor(10e3, 50 + 100j, 50) == pytest.approx(12500 / 500e3)


# linearity

def test_volterra_without_degeneration_is_the_device_intercept():
    network = matched_network()
    network.ls = 1e-21
    network.r_ls = 1e-12
    device = model.Nonlinearity(g1=GM, g2=0.0, g3=-0.05)
    a, _ = network.loop(OMEGA)
    h1 = 1 / a
    expected = math.sqrt(4 / 3 * abs(GM / device.g3)) / abs(h1)
    assert model.iip3_source_amplitude(network, device, OMEGA, 2 * math.pi * 1e6) == pytest.approx(expected, rel=1e-3)


def test_doubling_g3_lowers_the_intercept_by_3_db():
    network = matched_network()
    one = model.iip3_source_amplitude(network, model.Nonlinearity(GM, 0.0, -0.05), OMEGA, 1e6)
    two = model.iip3_source_amplitude(network, model.Nonlinearity(GM, 0.0, -0.10), OMEGA, 1e6)
    assert 20 * math.log10(one / two) == pytest.approx(3.01, abs=0.01)


def test_dbm_of_incident_power():
    incident = math.sqrt(2 * 50 * 1e-3)
    assert model.dbm_of_open_circuit_amplitude(2 * incident) == pytest.approx(0.0, abs=1e-9)


def test_loop_at_dc_fails():
    with pytest.raises(model.ModelError):
        matched_network().loop(0.0)


def test_missing_network_value_fails():
    with pytest.raises(model.ModelError):
        model.InputNetwork(rs=50, lg=8e-9, r_lg=1, c1=3e-12, r_c1=0, ra=1e4, ct=None, ls=1e-9, r_ls=0.1)


# the bench's readings

def test_missing_block_figure_fails():
    log = "m1_id = 2.4e-3\nm1_gm = 0.025\n"
    assert bench.figures(log, ["m1_id", "m1_gm"]) == {"m1_id": 2.4e-3, "m1_gm": 0.025}
    with pytest.raises(bench.BenchError):
        bench.figures(log, ["m1_id", "m1_gm", "y_gate_im"])


def test_garbled_block_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.figures("m1_gm = nan\n", ["m1_gm"])
    with pytest.raises(bench.BenchError):
        bench.figures("m1_gm = 2.5e-3x\n", ["m1_gm"])


PAIR = """.subckt pitmix_pair TAIL LOB_P LOB_N VLO IF_P IF_N VSS
XM2 IF_P GP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.2 W=7.2 nf=1
XM3 IF_N GN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.2 W=7.2 nf=1
XRBP GP VLO VSS sky130_fd_pr__res_high_po_1p41 L=3.1
.ends
.subckt pitmix_lobuf LO_P LO_N LOB_P LOB_N VDD VSS
XRFBP IN1_P OUT1_P VSS sky130_fd_pr__res_high_po W=0.35 L=10
XMN1P OUT1_P IN1_P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1
XMN1N OUT1_N IN1_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1
XMN2P LOB_P OUT1_P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1
.ends
"""


def test_probe_variants_cut_the_gates():
    text, gates = bench.probe_variants(PAIR)
    assert gates == {"p": "gp", "n": "gn"}
    assert "XM2 IF_P gate_p_device TAIL" in text
    assert "XMN1P OUT1_P stage1_p VSS" in text
    assert "XRFBP IN1_P OUT1_P" in text
    assert "XMN2P LOB_P OUT1_P" in text


def test_probe_variants_need_both_switches():
    with pytest.raises(bench.BenchError):
        bench.probe_variants(PAIR.replace("XM3 IF_N GN TAIL", "XM3 IF_N GN VSS"))


def test_intercept_from_the_compression_of_a_cubic():
    c1, c3, amplitude = 1.0, -0.05, 0.2
    t = np.arange(4000) / 4000
    x = amplitude * np.cos(2 * np.pi * t)
    y = c1 * x + c3 * x ** 3
    fundamental = 2 * abs(np.mean(y * np.exp(-2j * np.pi * t)))
    change = 20 * math.log10(fundamental / amplitude)
    intercept = model.compression_intercept(amplitude, change)
    assert intercept == pytest.approx(math.sqrt(4 / 3 * abs(c1 / c3)), rel=0.01)


def test_compression_with_a_garbled_change_fails():
    with pytest.raises(model.ModelError):
        model.compression_intercept(0.1, float("nan"))
    with pytest.raises(model.ModelError):
        model.compression_intercept(0.0, -0.1)


# the pair's third order from several levels

def one_tone(c1, c3, c5, amplitude):
    """Fundamental of c1 x + c3 x^3 + c5 x^5 for a cosine of this amplitude, from samples."""
    t = np.arange(4000) / 4000
    x = amplitude * np.cos(2 * np.pi * t)
    y = c1 * x + c3 * x ** 3 + c5 * x ** 5
    return 2 * np.mean(y * np.exp(-2j * np.pi * t))


def test_cubic_with_fifth_order_gives_the_cubic_intercept():
    c1, c3, c5 = 1.0, -0.05, -0.02
    amplitudes = np.array([0.05, 0.3, 0.6, 0.9])
    responses = [one_tone(c1, c3, c5, a) for a in amplitudes]
    fitted_c1, kappa, mu = model.cubic_response(amplitudes, responses)
    assert fitted_c1 == pytest.approx(c1, rel=1e-6)
    assert 1 / math.sqrt(abs(kappa)) == pytest.approx(math.sqrt(4 / 3 * abs(c1 / c3)), rel=1e-3)
    assert mu.real == pytest.approx(5 / 8 * c5 / c1, rel=1e-3)
    # the two-level compression reading takes the fifth order in
    change = 20 * math.log10(abs(responses[-1]) / amplitudes[-1] / (abs(responses[0]) / amplitudes[0]))
    assert model.compression_intercept(amplitudes[-1], change) < 0.9 * math.sqrt(4 / 3 * abs(c1 / c3))


def test_cubic_response_in_either_order():
    amplitudes = np.array([0.9, 0.05, 0.6, 0.3])
    responses = [one_tone(2.0, -0.1, 0.0, a) for a in amplitudes]
    _, kappa, _ = model.cubic_response(amplitudes, responses)
    assert kappa.real == pytest.approx(0.75 * -0.1 / 2.0, rel=1e-6)


def test_cubic_response_needs_three_good_levels():
    with pytest.raises(model.ModelError):
        model.cubic_response([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(model.ModelError):
        model.cubic_response([0.1, 0.2, 0.2], [0.1, 0.2, 0.2])
    with pytest.raises(model.ModelError):
        model.cubic_response([0.1, 0.2, 0.3], [0.1, float("nan"), 0.3])
    with pytest.raises(model.ModelError):
        model.cubic_response([0.1, -0.2, 0.3], [0.1, 0.2, 0.3])


def test_cascade_of_m1_alone_is_its_own_intercept():
    network = matched_network()
    device = model.Nonlinearity(GM, 0.0, -0.05)
    i1, i3 = model.volterra_kernels(network, device, OMEGA, OMEGA, -OMEGA - 2 * math.pi * 1e6)
    expected = model.iip3_source_amplitude(network, device, OMEGA, 2 * math.pi * 1e6)
    assert model.cascade_intercept(i1, i3, 0.0) == pytest.approx(expected, rel=1e-6)


def test_cascade_adds_products_with_their_phases():
    i1, i3 = 0.02, -4e-3
    m1_term = 0.75 * i3 / i1
    same = model.cascade_intercept(i1, i3, m1_term / abs(i1) ** 2)
    opposite = model.cascade_intercept(i1, i3, -m1_term / abs(i1) ** 2 / 2)
    alone = model.cascade_intercept(i1, i3, 0.0)
    assert same == pytest.approx(alone / math.sqrt(2), rel=1e-9)
    assert opposite == pytest.approx(alone * math.sqrt(2), rel=1e-9)


def test_cascade_with_garbled_terms_fails():
    with pytest.raises(model.ModelError):
        model.cascade_intercept(0.0, 1e-3, 0.1)
    with pytest.raises(model.ModelError):
        model.cascade_intercept(0.02, float("nan"), 0.1)


# the drawn core's wiring on the leaf cells

CELLS = """.subckt pitmix_gm RF_IN RF_LS TAIL VG VSS
XC1 RF_IN G1 sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XM1 TAIL G1 RF_LS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=110 nf=22
.ends
.subckt pitmix_pair TAIL LOB_P LOB_N VLO IF_P IF_N VSS
XM2 IF_P GP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.2 W=7.2 nf=1
XM3 IF_N GN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.2 W=7.2 nf=1
.ends
.subckt pitmix_load IF_P IF_N TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
XRLP IF_P VDD VSS sky130_fd_pr__res_high_po_5p73 L=11
.ends
.subckt pitmix_bias IREF VG VLO VDD VSS
XM1R TR IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
.ends
"""


def extraction(capacitors):
    lines = [".subckt pitmix_core RF_IN RF_LS LOB_P LOB_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS",
             "X0 IF_P xpair_gp tail VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.2"]
    lines += [f"Cw{k} {a} {b} {value}" for k, (a, b, value) in enumerate(capacitors)]
    return "\n".join(lines + [".ends pitmix_core"]) + "\n" + CELLS


def test_wiring_goes_inside_its_block_or_on_the_core_nets():
    text = extraction([("IF_P", "xpair_gp", "65f"), ("xgm_g1", "VSS", "3.4e-14"), ("IF_P", "tail", "8.3e-14"),
                       ("xpair_gp", "xgm_g1", "1e-15"), ("net_1_2", "VSS", "2e-15"), ("xpair_gn", "vg", "1e-15")])
    wires = bench.wiring(text.replace("65f", "6.5e-14"))
    assert wires.inside["pitmix_pair"] == [("if_p", "gp", 6.5e-14)]
    assert wires.inside["pitmix_gm"] == [("g1", "vss", 3.4e-14)]
    assert wires.top == [("if_p", "tail", 8.3e-14)]
    # two blocks' inner nets, a net of the layout alone, a core net that the block has no port for
    assert wires.left_out == pytest.approx(4e-15)


def test_wiring_lands_in_the_drawn_variants_and_the_bench():
    wires = bench.wiring(extraction([("IF_P", "xpair_gp", "6.5e-14"), ("IF_P", "VSS", "9.4e-14")]))
    drawn = bench.drawn_variants(CELLS, wires)
    assert ".subckt pitmix_pair_drawn" in drawn and "cwire0 if_p gp 6.5e-14" in drawn
    assert "cwire_top0 if_p 0 9.4e-14" in bench.top_wiring(wires, {"if_p", "0"})
    assert bench.top_wiring(wires, {"if_p"}).strip() == ""


def test_wiring_needs_the_extraction():
    with pytest.raises(bench.BenchError, match="no pitmix_core"):
        bench.wiring(CELLS)
    with pytest.raises(bench.BenchError, match="no wiring"):
        bench.wiring(extraction([]))
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.wiring(extraction([("IF_P", "VSS", "lots")]))
