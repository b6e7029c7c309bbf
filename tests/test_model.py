import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, model

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


def cells():
    return model.read_subcircuits((CASES / "model_core.sp").read_text())


def board():
    return model.read_subcircuits((CASES / "model_board.sp").read_text())


def vcas_core():
    return model.read_subcircuits((CASES / "model_core_vcas.sp").read_text())["cueban_core"]


def uneven_time(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.0, int(stop / (0.3 * step)) + 2))))
    return np.append(time[time < stop], stop)


# NETLIST
@pytest.mark.parametrize("text, value", [("40n", 40e-9), ("1.4e9", 1.4e9), ("3meg", 3e6), ("2.5K", 2500), ("-7f", -7e-15)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n40", "1.2.3", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        model.spice_number(text)


def test_core_fingers_leave_out_dummies_and_replica():
    inputs, cascodes = model.core_fingers(cells()["cueban_core"])
    assert inputs == ["X0", "X1"]
    assert cascodes == ["X2", "X3"]


def test_core_fingers_with_the_cascode_gate_on_vcas():
    core = vcas_core()
    assert model.core_fingers(core) == (["X0", "X1"], ["X2", "X3"])
    assert model.cascode_gate(core) == "vcas"
    assert model.cascode_gate(cells()["cueban_core"]) == "vdd"


def test_cascode_gates_on_two_nets():
    core = vcas_core()
    core["elements"][3] = ["X3", "x", "VDD", "D", "VSS", "sky130_fd_pr__nfet_01v8", "w=3", "l=0.15"]
    with pytest.raises(MeasureError, match="not one net"):
        model.cascode_gate(core)


def test_mim_units_keep_the_cascode_gate_capacitor_apart():
    units = model.mim_units(vcas_core())
    assert units[frozenset(("g", "s"))] == [(7.0, 7.0)]
    assert units[frozenset(("vcas", "s"))] == [(22.0, 22.0)]


def test_resistor_chains_that_share_vdd():
    # Rsh and the cascode's gate feed both end on VDD, so each chain is walked from its other end.
    assert model.resistor_chain(vcas_core(), "D", "VDD") == [("sky130_fd_pr__res_high_po_0p35", 1.5)]
    assert model.resistor_names(vcas_core(), "vcas", "VDD") == ["X10"]
    with pytest.raises(MeasureError, match="one chain at net vdd"):
        model.resistor_chain(vcas_core(), "VDD", "vcas")


def test_well_net_is_the_input_bulk():
    assert model.well_net(vcas_core()) == "vwell"
    core = vcas_core()
    core["elements"][1] = ["X1", "S", "G", "x", "VSS", "sky130_fd_pr__nfet_01v8", "w=3", "l=0.15"]
    with pytest.raises(MeasureError, match="not one net"):
        model.well_net(core)


def test_bulk_devices_take_every_transistor_on_the_well():
    # The replica's cascode (X4) has no terminal on the well and is left out.
    assert [words[0] for words in model.bulk_devices(vcas_core())] == ["X0", "X1", "X2", "X3", "X5"]
    assert [words[0] for words in model.bulk_devices(cells()["cueban_core"])] == ["X0", "X1", "X2", "X3", "X4", "X5"]


def test_junctions_by_net():
    devices = model.bulk_devices(cells()["cueban_core"])
    values = {}
    for words in devices:
        path = model.device_path("xchip.xcore", words)
        values.update({model.device_vector(path, "capbd"): 3e-15, model.device_vector(path, "capbs"): 4e-15,
                       model.device_vector(path, "cgb"): -2e-15, model.device_vector(path, "cgbo"): 1e-15})
    caps = model.junctions(devices, values, "xchip.xcore")
    assert model.device_path("xchip.xcore", devices[0]) == "m.xdut.xchip.xcore.x0.msky130_fd_pr__nfet_01v8"

    # The inputs' fingers face both ways, and the dummy's three terminals all sit on S.
    expected = {("x", "vwell"): 7e-15, ("s", "vwell"): 17e-15, ("g", "vwell"): 6e-15,
                ("x", "vss"): 7e-15, ("d", "vss"): 7e-15, ("vdd", "vss"): 6e-15,
                ("xr", "vwell"): 3e-15, ("vss", "vwell"): 4e-15, ("igb", "vwell"): 3e-15}
    assert caps == pytest.approx({frozenset(pair): value for pair, value in expected.items()}, rel=1e-9, abs=1e-20)


def test_well_diodes_named_by_the_core_nets():
    cells = board()
    core = vcas_core()
    assert model.well_diodes(cells["cueban_analog"], core) == [("Dwell", frozenset(("vwell", "vdd")))]
    cells["cueban_analog"]["elements"].append(["Dstray", "VWELL", "SWWELL", "pw2dn"])
    with pytest.raises(MeasureError, match="SWWELL, which is no port"):
        model.well_diodes(cells["cueban_analog"], core)


def test_merged_adds_each_pair():
    one, two = frozenset(("g", "s")), frozenset(("d", "x"))
    assert model.merged({one: 1e-15}, {one: 2e-15, two: 5e-15}) == pytest.approx({one: 3e-15, two: 5e-15}, abs=1e-20)


def test_core_fingers_missing_cascode():
    core = cells()["cueban_core"]
    core["elements"] = [words for words in core["elements"] if words[0] not in ("X2", "X3")]
    with pytest.raises(MeasureError, match="0 cascode"):
        model.core_fingers(core)


def test_wiring_adds_both_orders():
    caps = model.wiring(cells()["cueban_core"])
    assert caps[frozenset(("g", "s"))] == pytest.approx(15e-15)
    assert caps[frozenset(("d", "rfout"))] == pytest.approx(25e-15)


def test_mim_units_by_pair():
    units = model.mim_units(cells()["cueban_core"])
    assert units[frozenset(("lga", "rfin"))] == [(19.5, 19.5), (19.5, 19.5)]
    assert units[frozenset(("g", "s"))] == [(9.5, 9.5)]


def test_resistor_chain_in_order():
    chain = model.resistor_chain(cells()["cueban_core"], "IGB", "G")
    assert [length for _, length in chain] == [31.4, 31.5]


def test_resistor_chain_broken():
    core = cells()["cueban_core"]
    core["elements"] = [words for words in core["elements"] if words[0] != "X9"]
    with pytest.raises(MeasureError, match="one chain"):
        model.resistor_chain(core, "IGB", "G")


def test_coils_from_the_mount():
    coil = model.coils(board()["cueban_mount"], cells()["cueban_coil"])
    assert coil["gate"][0] == pytest.approx(40e-9)
    assert coil["gate"][1] == pytest.approx(2 * math.pi * 1.4e9 * 40e-9 / 15)
    assert coil["source"][0] == pytest.approx(1.1e-9)
    assert coil["load"][0] == pytest.approx(21.5e-9)
    assert coil["load"][1] == pytest.approx(2 * math.pi * 1.4e9 * 21.5e-9 / 12)


def test_coils_missing():
    mount = board()["cueban_mount"]
    mount["elements"] = [words for words in mount["elements"] if words[0] != "Xls"]
    with pytest.raises(MeasureError, match="no coil between s and vss"):
        model.coils(mount, cells()["cueban_coil"])


def test_coil_loss():
    assert model.coil_loss(cells()["cueban_coil"]) == "R1"


def test_gate_resistance_from_the_mount():
    assert model.gate_resistance(board()["cueban_mount"]) == pytest.approx(1.3)


def test_gate_resistance_missing():
    mount = board()["cueban_mount"]
    mount["elements"] = [words for words in mount["elements"] if not words[0].upper().startswith("R")]
    with pytest.raises(MeasureError, match="not one"):
        model.gate_resistance(mount)


# PACKAGE
def test_levels():
    assert model.levels(board()) == {"chip": "xchip", "core": "xchip.xcore", "attenuator": "xchip.xatt",
                                     "load": "xmount.xld"}


def test_instance_not_one():
    mount = board()["cueban_mount"]
    assert model.instance(mount, "cueban_package")[0] == "Xpackage"
    mount["elements"].append(list(mount["elements"][0]))
    with pytest.raises(MeasureError, match="2 instances"):
        model.instance(mount, "cueban_package")
    with pytest.raises(MeasureError, match="0 instances"):
        model.instance(mount, "cueban_analog")


def test_package_pads_by_the_mount_nets():
    # The package names its pins P1 to P6, so each pad is found through the instance's nets.
    cells = board()
    pads = model.package_pads(cells["cueban_mount"], cells["cueban_package"])
    assert pads == pytest.approx({"rfin": 101e-15, "lga": 102e-15, "g": 103e-15, "s": 104e-15, "d": 115e-15,
                                  "rfout": 106e-15})


def test_package_pad_missing():
    cells = board()
    package = cells["cueban_package"]
    package["elements"] = [words for words in package["elements"] if words[0] != "C2"]
    with pytest.raises(MeasureError, match="no pad at lga"):
        model.package_pads(cells["cueban_mount"], package)


@pytest.mark.parametrize("pad, message", [(["C7", "VSS1", "CVSS", "5f"], "not one of its ports"),
                                          (["C7", "CVDD", "CVSS", "5f"], "vddc, where the model has no pad"),
                                          (["C7", "P1", "P2", "5f"], "not a pin and vssc")])
def test_package_pad_on_an_unknown_net(pad, message):
    cells = board()
    cells["cueban_package"]["elements"].append(pad)
    with pytest.raises(MeasureError, match=message):
        model.package_pads(cells["cueban_mount"], cells["cueban_package"])


def test_ground_bond_through_its_chain():
    cells = board()
    lgnd, rgnd = model.ground_bond(cells["cueban_mount"], cells["cueban_package"])
    assert lgnd == pytest.approx(1.2e-9)
    assert rgnd == pytest.approx(0.2)
    assert model.bond(board()["cueban_package"], "BVDD", "CVDD") == pytest.approx((1e-9, 0.1))


def test_ground_bond_broken():
    package = board()["cueban_package"]
    package["elements"] = [words for words in package["elements"] if words[0] != "Rvss_trace"]
    with pytest.raises(MeasureError, match="one chain at net vss1"):
        model.bond(package, "BVSS", "CVSS")


def test_bypass_fingers_in_either_order():
    attenuator = model.read_subcircuits((CASES / "model_attenuator.sp").read_text())["cueban_attenuator"]
    assert model.bypass_fingers(attenuator) == ["X0", "X1"]


def test_bypass_fingers_missing():
    attenuator = model.read_subcircuits((CASES / "model_attenuator.sp").read_text())["cueban_attenuator"]
    attenuator["elements"] = [words for words in attenuator["elements"] if words[0] not in ("X0", "X1")]
    with pytest.raises(MeasureError, match="no bypass switch"):
        model.bypass_fingers(attenuator)


def test_resistor_names_in_order():
    assert model.resistor_names(cells()["cueban_core"], "IGB", "G") == ["X10", "X9"]


# OPERATING POINT
def test_summed_takes_bsim_signs():
    paths = ["m.a", "m.b"]
    values = {}
    for path, scale in zip(paths, (1.0, 2.0)):
        for parameter, value in {"gm": 1e-3, "gds": 1e-5, "gmbs": 2e-4, "cgs": -1e-15, "cgd": -1e-17, "cgb": -5e-16,
                                 "cgso": 7e-16, "cgdo": 7e-16, "cgbo": 0.0, "capbd": 2e-15, "capbs": 3e-15}.items():
            values[model.device_vector(path, parameter)] = scale * value
    total = model.summed(values, paths)
    assert (total["gm"], total["gds"], total["gmb"]) == pytest.approx((3e-3, 3e-5, 6e-4), rel=1e-9)
    assert total["cgs"] == pytest.approx(3 * (1e-15 + 7e-16), rel=1e-9)
    assert total["cgd"] == pytest.approx(3 * (1e-17 + 7e-16), rel=1e-9)


def test_read_printed():
    log = "Doing analysis\n@m.a[gm] = 2.5e-04\nnoise = 1\n"
    assert model.read_printed(log, ["@m.a[gm]"]) == {"@m.a[gm]": 2.5e-4}
    with pytest.raises(MeasureError, match="@m.a\\[gds\\]"):
        model.read_printed(log, ["@m.a[gds]"])


# CUBIC TERM
@pytest.mark.parametrize("g3", [0.05, -0.08])
def test_cubic_term_known_answer(g3):
    g1, transfer = 0.008, 2.5
    amplitudes = np.array([1e-3, 0.02, 0.03, 0.05])
    outputs = 100 * g1 * transfer * amplitudes * (1 + 0.75 * g3 / g1 * (transfer * amplitudes) ** 2)
    assert model.cubic_term(amplitudes, outputs, g1, transfer) == pytest.approx(g3, rel=2e-3)


def test_cubic_term_needs_rising_amplitudes():
    with pytest.raises(MeasureError):
        model.cubic_term([0.02, 0.01, 0.03], [1, 1, 1], 0.01, 1)
    with pytest.raises(MeasureError):
        model.cubic_term([0.01, 0.02, 0.03], [1, 0, 1], 0.01, 1)


# NOISE
def test_noise_sources():
    contributions = {"m.x1": 3e-9, "r.xlg.r1": 4e-9}
    sources = model.noise_sources(contributions, inoise=1e-9, onoise=5e-9, output_devices=["m.x1"],
                                  transimpedance=100.0)
    assert sources["noise_in"] == pytest.approx(16e-18 / 25)
    assert sources["noise_out"] == pytest.approx(9e-18 / 1e4)


def test_noise_sources_that_do_not_add_up():
    with pytest.raises(MeasureError, match="adds to"):
        model.noise_sources({"m.x1": 3e-9}, inoise=1e-9, onoise=5e-9, output_devices=["m.x1"], transimpedance=1.0)
    with pytest.raises(MeasureError, match="no contribution"):
        model.noise_sources({"m.x1": 5e-9}, inoise=1e-9, onoise=5e-9, output_devices=["m.x2"], transimpedance=1.0)


# TWO TONES
def two_tones(fundamental, low_product, high_product, low=1.4e9, high=1.401e9):
    time = uneven_time(1e-6, 1 / (32 * high))
    signal = (fundamental * np.cos(2 * math.pi * low * time + 0.2) + fundamental * np.cos(2 * math.pi * high * time)
              + low_product * np.cos(2 * math.pi * (2 * low - high) * time + 1.0)
              + high_product * np.cos(2 * math.pi * (2 * high - low) * time - 0.4) + 0.3
              + 0.01 * np.cos(2 * math.pi * (high - low) * time))
    return model.two_tone_products(time, signal, low, high)


def test_two_tone_products_known_answer():
    products = two_tones(0.1, 1e-4, 2e-4)
    assert products["low"] == pytest.approx(0.1, rel=1e-4)
    assert products["im3_low"] == pytest.approx(1e-4, rel=1e-3)
    assert products["im3_high"] == pytest.approx(2e-4, rel=1e-3)


@pytest.mark.parametrize("low_product, high_product", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_iip3_takes_the_worse_side(low_product, high_product):
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10))
    iip3 = model.iip3_dbm(amplitude, {"low": 0.1, "high": 0.1, "im3_low": low_product, "im3_high": high_product})
    assert iip3 == pytest.approx(-30 + 10 * math.log10(0.1 / 2e-4))


def test_iip3_without_products():
    with pytest.raises(MeasureError):
        model.iip3_dbm(0.01, {"low": 0.1, "high": 0.1, "im3_low": 0.0, "im3_high": 1e-4})


def test_available_power():
    assert model.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


def test_im3_slope():
    quiet = {"im3_low": 1e-5, "im3_high": 1e-5}
    loud = {"im3_low": 1e-5 * 10 ** (15 / 20), "im3_high": 1e-5 * 10 ** (15 / 20)}
    assert model.im3_slope(0.01, quiet, 0.01 * 10 ** (5 / 20), loud) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="dB for each dB"):
        model.im3_slope(0.01, quiet, 0.01 * 10 ** (10 / 20), loud)


def test_output_power():
    assert model.output_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    assert model.output_dbm(math.sqrt(2 * 50 * 1e-3) / 10) == pytest.approx(-20.0)


# MODEL PARAMETERS
INPUT = {"gm": 20e-3, "gds": 1e-4, "gmb": 2e-3, "cgs": 100e-15, "cgd": 20e-15}
CASCODE = {"gm": 18e-3, "gds": 3e-4, "gmb": 1e-3, "cgs": 70e-15, "cgd": 25e-15}
COIL = {"gate": (40e-9, 23.5), "source": (1.1e-9, 0.65), "load": (26e-9, 15.2)}
CAPACITORS = {"cex": 180e-15, "cdc": 3e-12, "cout": 0.4e-12}
RESISTORS = {"rbias": 65e3, "rsh": 4e3}
NO_PADS = dict.fromkeys(model.PINS, 0.0)
FEMTO = {"rel": 1e-9, "abs": 1e-20}  # pytest.approx would take any two femtofarad values as equal otherwise


def parameters(caps=None, series=(), pads=NO_PADS, bond=(1e-9, 0.1), cascode_gate="vdd", capacitors=CAPACITORS,
               resistors=RESISTORS):
    return model.model_parameters(INPUT, CASCODE, caps or {}, capacitors, resistors, COIL, list(series), pads, bond,
                                  cascode_gate, "vwell")


def pairs(**named):
    return {frozenset(name.split("_")): value for name, value in named.items()}


def added(caps, names, **options):
    plain, wired = parameters(**options), parameters(caps, **options)
    return {name: wired[name] - plain[name] for name in names}


def test_core_parts_for_both_cascode_gates():
    assert model.core_parts(cells()["cueban_core"]) == (
        {"cex": ("g", "s"), "cdc": ("lga", "rfin"), "cout": ("d", "rfout")}, {"rbias": ("igb", "g"), "rsh": ("d", "vdd")})
    capacitors, chains = model.core_parts(vcas_core())
    assert capacitors["ccas"] == ("vcas", "s")
    assert chains["rcas"] == ("vcas", "vdd")
    assert model.resistor_chain(vcas_core(), *chains["rcas"]) == [("sky130_fd_pr__res_high_po_0p35", 1.6)]


def test_model_parameters_from_each_device():
    plain, loaded = parameters(), parameters(series=[2.0, 1.3])
    assert loaded["rin"] - plain["rin"] == pytest.approx(3.3)
    assert plain["rin"] == pytest.approx(23.5)
    assert (plain["g1"], plain["gmb1"], plain["gds1"]) == (20e-3, 2e-3, 1e-4)
    assert (plain["gm2"], plain["gmb2"], plain["gds2"]) == (18e-3, 1e-3, 3e-4)
    assert plain["cgs"] == pytest.approx(280e-15, **FEMTO)
    assert (plain["cgd"], plain["cgs2"], plain["cgd2"]) == pytest.approx((20e-15, 70e-15, 25e-15), **FEMTO)
    assert (plain["lin"], plain["ls"], plain["rls"], plain["ld"], plain["rld"]) == (40e-9, 1.1e-9, 0.65, 26e-9, 15.2)
    assert (plain["rbias"], plain["rsh"]) == (65e3, 4e3)


def test_model_parameters_place_the_junctions():
    # M1's junctions and gate-to-bulk go to the well, M2's to VSS, as the operating point gives them by net.
    caps = pairs(g_vwell=10e-15, x_vwell=30e-15, s_vwell=40e-15, x_vss=45e-15, d_vss=35e-15, vcas_vss=5e-15)
    names = ("cwg", "cwx", "cws", "cw", "cx", "cd", "cs", "cpg", "ccg")
    assert added(caps, names, cascode_gate="vcas") == pytest.approx(
        {"cwg": 10e-15, "cwx": 30e-15, "cws": 40e-15, "cw": 0.0, "cx": 45e-15, "cd": 35e-15, "cs": 0.0, "cpg": 0.0,
         "ccg": 5e-15}, **FEMTO)


def test_model_parameters_put_the_rest_of_the_well_to_ground():
    # The well diode, the replica's junctions and any wiring from the well to a net other than G, S or x.
    caps = pairs(vwell_vdd=100e-15, xr_vwell=6e-15, igb_vwell=3e-15, vss_vwell=8e-15, vcas_vwell=1e-15,
                 g_vwell=7e-15, s_vwell=5e-15)
    assert added(caps, ("cw", "cwg", "cws", "cwx", "cpg", "cs"), cascode_gate="vcas") == pytest.approx(
        {"cw": 118e-15, "cwg": 7e-15, "cws": 5e-15, "cwx": 0.0, "cpg": 0.0, "cs": 0.0}, **FEMTO)


def test_model_parameters_place_each_pad():
    pads = {"rfin": 101e-15, "lga": 102e-15, "g": 103e-15, "s": 104e-15, "d": 105e-15, "rfout": 106e-15}
    plain, packaged = parameters(), parameters(pads=pads, bond=(1.2e-9, 0.2))
    added = {name: packaged[name] - plain[name] for name in ("cpin", "cplga", "cpg", "cs", "cd", "cpout", "cgs")}
    assert added == pytest.approx({"cpin": 101e-15, "cplga": 102e-15, "cpg": 103e-15, "cs": 104e-15, "cd": 105e-15,
                                   "cpout": 106e-15, "cgs": 0.0}, **FEMTO)
    assert (packaged["lgnd"], packaged["rgnd"]) == (1.2e-9, 0.2)


def test_model_parameters_with_the_cascode_gate_on_vdd():
    # Wiring to VDD then belongs to the cascode's gate, which the model ties to ground, and counts once.
    caps = pairs(d_vdd=5e-15, x_vdd=6e-15, s_vdd=7e-15, d_vcas=2e-15)
    assert added(caps, ("cgd2", "cgs2", "ccas", "cd", "cx", "cs")) == pytest.approx(
        {"cgd2": 5e-15, "cgs2": 6e-15, "ccas": 7e-15, "cd": 0.0, "cx": 0.0, "cs": 0.0}, **FEMTO)
    wired = parameters(caps)
    assert (wired["ccas"], wired["rcas"]) == (pytest.approx(7e-15, **FEMTO), 0.0)


def test_model_parameters_with_the_cascode_gate_on_vcas():
    caps = pairs(d_vdd=5e-15, d_vcas=2e-15, vcas_s=25e-15, vcas_vss=11e-15, x_s=8e-15, d_x=7e-15, g_s=9e-15)
    options = {"cascode_gate": "vcas", "capacitors": dict(CAPACITORS, ccas=0.6e-12),
               "resistors": dict(RESISTORS, rcas=2.5e3)}
    plain = parameters(**options)
    assert plain["ccas"] == pytest.approx(0.6e-12, **FEMTO)
    assert plain["rcas"] == 2.5e3

    # Cex and the G to S wiring stay on M1's gate, apart from the cascode gate's Ccas.
    assert added(caps, ("cgd2", "cd", "ccas", "ccg", "cgs", "cxs", "cdx", "cx"), **options) == pytest.approx(
        {"cgd2": 2e-15, "cd": 5e-15, "ccas": 25e-15, "ccg": 11e-15, "cgs": 9e-15, "cxs": 8e-15, "cdx": 7e-15,
         "cx": 0.0}, **FEMTO)
