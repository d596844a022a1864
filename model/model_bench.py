#!/usr/bin/env python3
# Model bench

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fit_arm  # noqa: E402
import run_hops  # noqa: E402
from arm_params import model_cards, write_model_cards  # noqa: E402
from measure import MeasurementError, hops as hop_measure  # noqa: E402

VERILOG_A = ROOT / "model" / "pt_arm.va"
VIEW = ROOT / "model" / "polethrow_model.sp"
ASSEMBLY = ROOT / "build" / "layout" / "pt_assembly.sp"
HOP_SEED = 1
DECKS = ROOT / "model" / "decks"

# Card file of the behavioural view at the corner, written into the run folder
VIEW_PARAMS = "polethrow_model_params.sp"
RF_PINS = ("ANT", "RF1", "RF2", "RF3", "RF4")
CARRIER_MHZ = 2450
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}

# Gate state that a routed throw's series arm must exceed in the behavioural check, while its
# shunt stays below one less it
ROUTED_STATE = 0.9

# Largest difference allowed between the hop measurement's network and the model's own AC run
NETWORK_TOLERANCE_DB = 0.01

# Transistor decks and what each one includes ahead of its body
TRANSISTOR_DECKS = {
    "core_admittance": ["circuits/pt_core_wells.sp"],
    "drive_steps": ["circuits/pt_core_wells.sp", "build/layout/pt_assembly.sp"],
    "switch_loss": ["circuits/pt_core_wells.sp", "build/layout/pt_assembly.sp"],
}


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_ngspice(run_dir, name, lines):
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join([f"* polethrow model bench, {name}", *lines, ".end", ""]))
    with open(run_dir / f"{name}.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    if status != 0 or "Error" in text:
        raise SystemExit(f"model: ngspice failed on {name} (status {status}), see {run_dir / name}.log")


def read_losses(path):
    """Insertion loss and worst isolation of each throw, by frequency in MHz."""
    try:
        rows = fit_arm.read_rows(path, 4)
    except fit_arm.FitError as error:
        raise SystemExit(f"model: {error}")
    tables = {}
    for throw, hertz, loss, isolation in rows:
        tables.setdefault(int(round(hertz / 1e6)), {})[int(throw)] = (loss, isolation)
    for megahertz, table in tables.items():
        if sorted(table) != [1, 2, 3, 4]:
            raise SystemExit(f"model: {path} does not hold the four throws at {megahertz} MHz")
    if CARRIER_MHZ not in tables:
        raise SystemExit(f"model: {path} holds no row at {CARRIER_MHZ} MHz")
    return tables


def read_behavioural(path):
    """Insertion loss of each throw in the behavioural check, which must have routed it."""
    try:
        table = fit_arm.read_rows(path, 4)
    except fit_arm.FitError as error:
        raise SystemExit(f"model: {error}")
    if sorted(int(row[0]) for row in table) != [1, 2, 3, 4]:
        raise SystemExit(f"model: {path} does not hold the four throws")
    for throw, _, series, shunt in table:
        if series < ROUTED_STATE or shunt > 1.0 - ROUTED_STATE:
            raise SystemExit(f"model: the behavioural view did not route throw {int(throw)}: series "
                             f"state {series:.3f}, shunt state {shunt:.3f}")
    return {int(row[0]): row[1] for row in table}


def spice_value(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_rf_wires(path):
    """Series resistance and end capacitances of each RF wire in pt_switch_sim of the assembly."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"model: cannot read {path}: {error.strerror}")

    # Collect the elements of pt_switch_sim
    elements, inside = {}, False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "pt_switch_sim"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            elements[fields[0].upper()] = fields[1:]
    if not elements:
        raise SystemExit(f"model: {path} holds no pt_switch_sim")

    # Check each wire's nodes and read its values
    wires = {}
    for pin in RF_PINS:
        expected = {
            f"RWIRE_{pin}": [f"CORE_{pin}", pin],
            f"CWIRE_CORE_{pin}": [f"CORE_{pin}", "VSS"],
            f"CWIRE_{pin}": [pin, "VSS"],
        }
        values = []
        for name, nodes in expected.items():
            fields = elements.get(name)
            if fields is None or len(fields) != 3 or [node.upper() for node in fields[:2]] != nodes:
                raise SystemExit(f"model: {path} has no {name} between {' and '.join(nodes)} in "
                                 "pt_switch_sim")
            try:
                values.append(spice_value(fields[2]))
            except ValueError as error:
                raise SystemExit(f"model: {path}, {name}: {error}")
        ohm, core_farads, pin_farads = values
        if ohm <= 0 or core_farads < 0 or pin_farads < 0:
            raise SystemExit(f"model: {path} gives the wire to {pin} {ohm:g} ohm, {core_farads:g} F "
                             f"and {pin_farads:g} F")
        wires[pin] = values
    return wires


def wires_subcircuit(wires):
    """Text of polethrow_rf_wires, or of its shorts where wires is None."""
    ports = [f"CORE_{pin}" for pin in RF_PINS] + list(RF_PINS) + ["VSS"]
    lines = [f".subckt polethrow_rf_wires {' '.join(ports)}"]
    for pin in RF_PINS:
        if wires is None:
            lines.append(f"VWIRE_{pin} CORE_{pin} {pin} 0")
            continue
        ohm, core_farads, pin_farads = wires[pin]
        lines += [
            f"RWIRE_{pin} CORE_{pin} {pin} {ohm:.6g}",
            f"CWIRE_CORE_{pin} CORE_{pin} VSS {core_farads:.6g}",
            f"CWIRE_{pin} {pin} VSS {pin_farads:.6g}",
        ]
    lines.append(".ends polethrow_rf_wires")
    return "\n".join(lines) + "\n"


def write_view_params(path, parameters, wires, iref_volts):
    """Write the behavioural view's cards at the corner: arms, RF wires and the reference level."""
    Path(path).write_text("\n".join([
        f"* polethrow behavioural view cards, corner {parameters['corner']}",
        f"* Written by model/model_bench.py from the fit at the corner and {ASSEMBLY.relative_to(ROOT)}.",
        "",
        model_cards(parameters),
        "* RF wires of the macro, core to pins",
        wires_subcircuit(wires),
        "* reference pin's level at 10 uA",
        f".param polethrow_iref_volts={iref_volts:.6g}",
        "",
    ]))


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run the bench through signoff")
    run_dir.mkdir(parents=True, exist_ok=True)

    # Stop on a missing include, so that no deck runs without its wire loads
    missing = sorted({include for includes in TRANSISTOR_DECKS.values() for include in includes
                      if not (ROOT / include).is_file()})
    if missing:
        raise SystemExit(f"model: missing {', '.join(missing)}; layout/assembly.py writes "
                         "build/layout/pt_assembly.sp")

    # Run the transistor decks at the corner
    for name, includes in TRANSISTOR_DECKS.items():
        log(f"running {name} at {corner}")
        lines = [f".include {header}", f".include {netlist}"]
        lines += [f".include {ROOT / include}" for include in includes]
        lines.append(f".include {DECKS / (name + '.sp')}")
        run_ngspice(run_dir, name, lines)

    # Fit the arm models to them
    log("fitting the arm models")
    try:
        parameters, residuals = fit_arm.fit(run_dir / "core_admittance.dat",
                                            run_dir / "drive_steps.dat", supply)
    except fit_arm.FitError as error:
        raise SystemExit(f"model: {error}")
    parameters = {"corner": corner, "supply": supply, **parameters}
    (run_dir / "arm_params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    write_model_cards(parameters, run_dir / "arm_params.sp")

    # Compile the model
    log("compiling the Verilog-A arm")
    osdi = run_dir / "pt_arm.osdi"
    subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], check=True,
                   stdout=subprocess.DEVNULL)

    # Write the behavioural view's cards, with the RF wires of the assembly
    wires = read_rf_wires(ASSEMBLY)
    try:
        iref_volts = float(fit_arm.read_rows(run_dir / "switch_bias.dat", 1)[0][0])
    except fit_arm.FitError as error:
        raise SystemExit(f"model: {error}")
    if iref_volts <= 0:
        raise SystemExit(f"model: switch_bias.dat puts IREF at {iref_volts:g} V")
    write_view_params(run_dir / VIEW_PARAMS, parameters, wires, iref_volts)
    log(f"wrote {VIEW_PARAMS}, IREF at {iref_volts:.4f} V, ANT wire {wires['ANT'][0]:.4g} ohm")

    # Run the model's insertion loss at the pins and the drive steps on it
    model_lines = [f".param vdd={supply}", ".control", f"pre_osdi {osdi}", ".endc"]
    log("running model_loss")
    run_ngspice(run_dir, "model_loss", [*model_lines, f".include {run_dir / VIEW_PARAMS}",
                                        f".include {DECKS / 'model_loss.sp'}"])
    log("running model_steps")
    run_ngspice(run_dir, "model_steps", [*model_lines, f".include {run_dir / 'arm_params.sp'}",
                                         f".include {DECKS / 'model_steps.sp'}"])

    # Run the model's insertion loss at the core's pins, where the hop measurement reads it
    core_pins = run_dir / "core_pins"
    core_pins.mkdir(exist_ok=True)
    (core_pins / "polethrow_rf_wires.sp").write_text(wires_subcircuit(None))
    log("running model_loss at the core's pins")
    run_ngspice(core_pins, "model_loss", [*model_lines, f".include {run_dir / 'arm_params.sp'}",
                                          f".include {core_pins / 'polethrow_rf_wires.sp'}",
                                          f".include {DECKS / 'model_loss.sp'}"])

    # Compare the model with the transistors at each frequency
    transistors = read_losses(run_dir / "switch_loss.dat")
    model = read_losses(run_dir / "model_loss.dat")
    if sorted(model) != sorted(transistors):
        raise SystemExit(f"model: model_loss.dat holds {sorted(model)} MHz, switch_loss.dat "
                         f"{sorted(transistors)} MHz")
    errors = {}
    for megahertz in sorted(model):
        pairs = [(model[megahertz][throw], transistors[megahertz][throw]) for throw in (1, 2, 3, 4)]
        suffix = "" if megahertz == CARRIER_MHZ else f"_{megahertz // 1000}g{megahertz % 1000 // 10:02d}"
        errors[f"il_error{suffix}_db"] = max(abs(ours[0] - theirs[0]) for ours, theirs in pairs)
        errors[f"iso_error{suffix}_db"] = max(abs(ours[1] - theirs[1]) for ours, theirs in pairs)
    model = model[CARRIER_MHZ]
    transistors = transistors[CARRIER_MHZ]

    # Check that the hop measurement reads the model's own loss, since it repeats the arm's equations
    core_model = read_losses(core_pins / "model_loss.dat")[CARRIER_MHZ]
    network_db = -20.0 * np.log10(hop_measure.on_levels(parameters))
    network_error = max(abs(network_db[throw - 1] - core_model[throw][0]) for throw in core_model)
    if network_error > NETWORK_TOLERANCE_DB:
        raise SystemExit(f"model: the hop measurement's network reads the insertion loss "
                         f"{network_error:.4f} dB away from the model's own run")
    try:
        edge_errors = fit_arm.edge_errors(run_dir / "drive_steps.dat", run_dir / "model_steps.dat",
                                          parameters)
    except fit_arm.FitError as error:
        raise SystemExit(f"model: {error}")

    # Run the behavioural view through each throw with the sequencer in Icarus
    log("running the behavioural view through each throw")
    try:
        run_hops.compile_sequencer(run_dir)
    except run_hops.RunError as error:
        raise SystemExit(f"model: {error}")
    run_ngspice(run_dir, "behavioural_check", [
        *model_lines, f".include {run_dir / VIEW_PARAMS}", f".include {VIEW}",
        f".include {DECKS / 'behavioural_check.sp'}"])
    behavioural = read_behavioural(run_dir / "behavioural_check.dat")
    behavioural_error = max(abs(behavioural[throw] - model[throw][0]) for throw in model)
    try:
        behavioural_power = float(fit_arm.read_rows(run_dir / "behavioural_power.dat", 1)[0][0])
    except fit_arm.FitError as error:
        raise SystemExit(f"model: {error}")
    log(f"behavioural view: loss within {behavioural_error:.4f} dB of model_loss, "
        f"{behavioural_power:.1f} uW")

    # Run the hop sequences on the model
    log(f"running the hop sequence of seed {HOP_SEED}")
    try:
        hops = run_hops.run(run_dir, run_dir / "arm_params.json", osdi, HOP_SEED)
    except (run_hops.RunError, MeasurementError) as error:
        raise SystemExit(f"model: hop sequence failed: {error}")

    # Print the figures
    figures = {
        "il_db": max(loss for loss, _ in transistors.values()),
        "model_il_db": max(loss for loss, _ in model.values()),
        **errors,
        "network_error_db": network_error,
        "behavioural_il_error_db": behavioural_error,
        "behavioural_power_uw": behavioural_power,
        "conduction_error_pct": 100.0 * math.expm1(max(residuals["series_conduction"],
                                                       residuals["shunt_conduction"])),
        "drive_fit_rms_pct": 100.0 * max(value for key, value in residuals.items()
                                         if not key.endswith("conduction")),
        "fast_edge_error_ns": edge_errors["fast"] * 1e9,
        "gentle_edge_error_ns": edge_errors["gentle"] * 1e9,
    }
    for arm in ("series", "shunt"):
        for key in ("delay_on_fast", "tau_on_fast", "delay_off_fast", "tau_off_fast"):
            figures[f"{arm}_{key}_ns"] = parameters[arm][key] * 1e9
    for key in ("delay_on_gentle", "tau_on_gentle", "delay_off_gentle", "tau_off_gentle"):
        figures[f"series_{key}_ns"] = parameters["series"][key] * 1e9
    figures["series_threshold_v"] = parameters["series"]["threshold"] * supply
    for name in ("hop_gap_ns", "hops", "hops_fast", "hops_gentle"):
        figures[name] = hops[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
