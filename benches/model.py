#!/usr/bin/env python3
import math
import os
import subprocess
from pathlib import Path

from measure import MeasureError, model, noise, sparams
from measure.post import emit, run, run_folder
from measure.spice import read_wrdata
from measure.tone import fit_tones

ROOT = Path.cwd()
FREQUENCY = model.FREQUENCY
PERIOD = 1 / FREQUENCY
TONE_LEVELS = (-40.0, -34.0, -31.0, -28.0)  # dBm available, single tone on the transistors, short of compression
TONE_SETTLE = 20e-9  # s, about twenty input time constants
TONE_WINDOW = 14 * PERIOD  # whole periods
TWO_TONE_LEVELS = (-40.0, -35.0)  # dBm available for each tone; the transistors take 5 dB less (doc/notes/tone_levels.rst)
TWO_TONE_SPACING = 1e6  # Hz
TWO_TONE_SETTLE = 40e-9  # s
TWO_TONE_WINDOW = 1e-6  # s, one period of the 1 MHz spacing and whole periods of both tones
STEPS_PER_PERIOD = 32
TONE_STEPS_PER_PERIOD = 16  # the single tones' fit moved g3 by 1.3% and IIP3 by 0.05 dB from 32 (doc/notes/ci_time.rst)
MACRO = "Xdut{n} vdd 0 rfin{n} rfout{n} vdd vdd 0 0 cueban_analog_board"


def amplitude(dbm):
    return math.sqrt(8 * model.SOURCE_RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def simulate(folder, name, title, body, control):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}.sp failed: {errors[0] if errors else f'exit {result.returncode}'}")
    return log


def transistors(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {ROOT / 'ip' / 'cueban.sp'}", "Vdd vdd 0 {vdd}"]


def ports(drive=1):
    # Port resistances are noiseless in ngspice, so inoise is the circuit's own noise alone.
    return [f"Vport1 rfin 0 dc 0 ac {drive} portnum 1 z0 50", "Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50"]


# BLOCK RUNS
def measure_chain(body, name, chain):
    # A resistor's segments alone at the corner, fed from 1 V.
    body.append(f"V{name} {name}0 0 dc 1")
    for index, (device, length) in enumerate(chain):
        end = "0" if index == len(chain) - 1 else f"{name}{index + 1}"
        body.append(f"X{name}{index} {name}{index} {end} 0 {device} l={length}")


def operating_point(folder, header, netlist, core, attenuator, analog, levels, coil_loss):
    inputs, cascodes = model.core_fingers(core)
    path = "m.xdut.{}.{}.msky130_fd_pr__nfet_01v8"
    input_paths = [path.format(levels["core"], name.lower()) for name in inputs]
    cascode_paths = [path.format(levels["core"], name.lower()) for name in cascodes]
    vectors = [model.device_vector(device, parameter)
               for device in input_paths + cascode_paths for parameter in model.OP_PARAMETERS]
    bypass = [model.device_vector(path.format(levels["attenuator"], name.lower()), "gds")
              for name in model.bypass_fingers(attenuator)]

    # Junctions of M1, M2 and the rest of M1's well
    devices = model.bulk_devices(core)
    bulk = [model.device_vector(model.device_path(levels["core"], words), parameter)
            for words in devices for parameter in model.BULK_PARAMETERS]
    bulk = [vector for vector in bulk if vector not in vectors]
    diodes = {model.device_vector(f"d.xdut.{levels['chip']}.{name.lower()}", "cd"): pair
              for name, pair in model.well_diodes(analog, core)}

    # Each capacitor of the core is measured alone at the corner, as its units in parallel.
    body = transistors(header, netlist) + [MACRO.format(n=""), "Rsource rfin 0 50", "Rload rfout 0 50"]
    units = model.mim_units(core)
    capacitors, chains = model.core_parts(core)
    for name, pair in capacitors.items():
        found = units.get(frozenset(pair))
        if not found:
            raise MeasureError(f"cueban_core has no MIM capacitor between {pair[0]} and {pair[1]}")
        body.append(f"V{name} {name} 0 dc 0 ac 1")
        body += [f"X{name}{index} {name} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}" for index, (w, l) in enumerate(found)]

    for name, (start, end) in chains.items():
        measure_chain(body, name, model.resistor_chain(core, start, end))

    currents = [f"i(v{name})" for name in chains]
    control = ["op", *[f"print {vector}" for vector in vectors + bypass + bulk + list(diodes)],
               "print " + " ".join(currents),
               f"ac lin 1 {FREQUENCY} {FREQUENCY}",
               *[f"let c{name} = abs(imag(i(v{name}))) / {2 * math.pi * FREQUENCY}" for name in capacitors],
               "print " + " ".join(f"c{name}" for name in capacitors)]
    log = simulate(folder, "op", "Cueban operating point of the input device and cascode", body, control)

    values = model.read_printed(log, vectors + bypass + bulk + list(diodes) + currents)
    capacitance = model.read_printed(log, [f"c{name}" for name in capacitors])
    return {
        "input": model.summed(values, input_paths),
        "cascode": model.summed(values, cascode_paths),
        "capacitors": {name: capacitance[f"c{name}"] for name in capacitors},
        "resistors": {name: 1 / abs(values[f"i(v{name})"]) for name in chains},
        "junctions": model.merged(model.junctions(devices, values, levels["core"]),
                                  {pair: values[vector] for vector, pair in diodes.items()}),
        "bypass": 1 / sum(values[vector] for vector in bypass),
        "output_devices": input_paths + cascode_paths + [f"r.xdut.{levels['load']}.{coil_loss.lower()}"],
        "output_prefixes": [f"r.xdut.{levels['core']}.{name.lower()}." for name in model.resistor_names(core, "D", "VDD")],
    }


def noise_run(folder, header, netlist):
    # A current into the drain gives the output network's transimpedance, then .noise gives each device's share.
    body = transistors(header, netlist) + [MACRO.format(n=""), *ports(drive=0), "Iinject 0 xdut.d dc 0 ac 1"]
    control = [f"ac lin 1 {FREQUENCY} {FREQUENCY}", "print mag(v(rfout))",
               "alter @iinject[acmag] = 0", "alter @vport1[acmag] = 1",
               f"noise v(rfout) vport1 lin 1 {FREQUENCY} {FREQUENCY} 1", "setplot noise1", "print all"]
    log = simulate(folder, "noise", "Cueban noise contributions at 1.4 GHz", body, control)
    printed = {}
    for line in log.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.strip().startswith(("onoise", "inoise_", "mag(")):
            printed[name.strip().lower()] = float(value.split()[0])
    for name in ("mag(v(rfout))", "inoise_spectrum", "onoise_spectrum"):
        if name not in printed:
            raise MeasureError(f"the noise run printed no {name}")
    # A device's total is printed beside its parts (onoise.DEVICE.id, onoise_DEVICE_rs), so keep only the totals.
    contributions = {name[len("onoise."):]: value for name, value in printed.items()
                     if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"
                     and not any(name.rsplit(separator, 1)[0] in printed for separator in "._")}
    return contributions, printed["inoise_spectrum"], printed["onoise_spectrum"], printed["mag(v(rfout))"]


def transient(folder, name, title, body, count, settle, window, steps=STEPS_PER_PERIOD):
    # Outputs rfout0, rfout1 and so on, kept from the end of the settling time on.
    step = PERIOD / steps
    stop = settle + window
    outputs = [f"v(rfout{index})" for index in range(count)]
    control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(outputs)}",
               f"tran {step:.6g} {stop:.6g} {settle:.6g} {step:.6g}", f"wrdata {name}.txt {' '.join(outputs)}"]
    simulate(folder, name, title, body, control)
    table = read_wrdata(folder / f"{name}.txt", outputs, scale="time", stop=stop)
    return table["time"], [table[output] for output in outputs]


def tone_sweep(folder, header, netlist):
    body = transistors(header, netlist)
    for index, level in enumerate(TONE_LEVELS):
        body += [MACRO.format(n=index),
                 f"Vsource{index} source{index} 0 dc 0 sin(0 {amplitude(level):.6g} {FREQUENCY})",
                 f"Rsource{index} source{index} rfin{index} 50", f"Rload{index} rfout{index} 0 50"]
    time, outputs = transient(folder, "tone", "Cueban single-tone amplitude sweep at 1.4 GHz", body,
                              len(TONE_LEVELS), TONE_SETTLE, TONE_WINDOW, TONE_STEPS_PER_PERIOD)
    return [fit_tones(time, output, [FREQUENCY])[0] for output in outputs]


def transistor_sparameters(folder, header, netlist):
    body = transistors(header, netlist) + [MACRO.format(n=""), *ports()]
    control = [f"sp lin 1 {FREQUENCY} {FREQUENCY}", "let Rbase = 50", "wrs2p transistors.s2p"]
    simulate(folder, "transistors", "Cueban transistors, S-parameters at 1.4 GHz", body, control)
    return sparams.at_frequency(sparams.read_touchstone(folder / "transistors.s2p", FREQUENCY, FREQUENCY), FREQUENCY)


# MODEL RUNS
def model_card(values):
    return ".model lna cueban_lna " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def model_sparameters(folder, values):
    body = [model_card(values), "Nlna rfin rfout lna", *ports()]
    control = ["set wr_singlescale", "set wr_vecnames", f"sp lin 1 {FREQUENCY} {FREQUENCY}", "let Rbase = 50",
               "wrs2p model.s2p", f"noise v(rfout) vport1 lin 1 {FREQUENCY} {FREQUENCY}",
               "wrdata model_noise.txt inoise_spectrum"]
    simulate(folder, "model_sp", "Cueban model, S-parameters and noise at 1.4 GHz", body, control)
    s = sparams.at_frequency(sparams.read_touchstone(folder / "model.s2p", FREQUENCY, FREQUENCY), FREQUENCY)
    return s, noise.read_input_noise(folder / "model_noise.txt", FREQUENCY)


def model_transfer(folder, values):
    # M1's gate-source voltage for 1 V of open-circuit source. The source coil and the ground bond feed the
    # output back into the input, so it is read from the model's own linear run.
    body = [model_card(values), "Nlna rfin rfout lna", "Vsource source 0 dc 0 ac 1",
            "Rsource source rfin 50", "Rload rfout 0 50"]
    control = [f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let transfer = mag(v(nlna#g) - v(nlna#s))", "print transfer"]
    log = simulate(folder, "model_transfer", "Cueban model, control voltage at 1.4 GHz", body, control)
    return model.read_printed(log, ["transfer"])["transfer"]


def model_two_tone(folder, values):
    low, high = FREQUENCY, FREQUENCY + TWO_TONE_SPACING
    body = [model_card(values)]
    for index, level in enumerate(TWO_TONE_LEVELS):
        size = amplitude(level)
        body += [f"Nlna{index} rfin{index} rfout{index} lna",
                 f"Vlow{index} low{index} 0 dc 0 sin(0 {size:.6g} {low})",
                 f"Vhigh{index} source{index} low{index} dc 0 sin(0 {size:.6g} {high})",
                 f"Rsource{index} source{index} rfin{index} 50", f"Rload{index} rfout{index} 0 50"]
    time, outputs = transient(folder, "model_two_tone", "Cueban model, two tones 1 MHz apart at 1.4 GHz", body,
                              len(TWO_TONE_LEVELS), TWO_TONE_SETTLE, TWO_TONE_WINDOW)
    return [model.two_tone_products(time, output, low, high) for output in outputs]


def main():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cells = model.read_subcircuits(Path(netlist).read_text())
    board = model.read_subcircuits((ROOT / "ip" / "cueban.sp").read_text())
    core = model.subcircuit(cells, "cueban_core")
    coil = model.subcircuit(cells, "cueban_coil")
    mount = model.subcircuit(board, "cueban_mount")
    package = model.subcircuit(board, "cueban_package")

    point = operating_point(folder, header, netlist, core, model.subcircuit(cells, "cueban_attenuator"),
                            model.subcircuit(board, "cueban_analog"), model.levels(board), model.coil_loss(coil))
    caps = model.merged(model.wiring(core), point["junctions"])
    values = model.model_parameters(point["input"], point["cascode"], caps, point["capacitors"],
                                    point["resistors"], model.coils(mount, coil),
                                    [point["bypass"], model.gate_resistance(mount)],
                                    model.package_pads(mount, package), model.ground_bond(mount, package),
                                    model.cascode_gate(core), model.well_net(core))

    contributions, inoise, onoise, transimpedance = noise_run(folder, header, netlist)
    drain = point["output_devices"] + [name for name in contributions
                                       if name.startswith(tuple(point["output_prefixes"]))]
    values.update(model.noise_sources(contributions, inoise, onoise, drain, transimpedance))

    outputs = tone_sweep(folder, header, netlist)
    values["g3"] = model.cubic_term([amplitude(level) for level in TONE_LEVELS], outputs, values["g1"],
                                    model_transfer(folder, values))
    (folder / "model_parameters.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in values.items()))

    measured = transistor_sparameters(folder, header, netlist)
    s, model_inoise = model_sparameters(folder, values)
    quiet, loud = model_two_tone(folder, values)
    sizes = [amplitude(level) for level in TWO_TONE_LEVELS]

    emit({
        "s21_error_db": abs(sparams.magnitude_db(s[1, 0]) - sparams.magnitude_db(measured[1, 0])),
        "s21_db": sparams.magnitude_db(s[1, 0]),
        "transistor_s21_db": sparams.magnitude_db(measured[1, 0]),
        "s11_db": sparams.magnitude_db(s[0, 0]),
        "transistor_s11_db": sparams.magnitude_db(measured[0, 0]),
        "nf_db": noise.noise_figure_db(model_inoise),
        "transistor_nf_db": noise.noise_figure_db(inoise),
        "iip3_dbm": model.iip3_dbm(sizes[0], quiet),
        "im3_slope": model.im3_slope(sizes[0], quiet, sizes[1], loud),
    })


if __name__ == "__main__":
    run(main)
