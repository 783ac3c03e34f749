#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import sys
import tempfile

SUPPLY = ["vdd", "vss"]
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;")
DECLARE = re.compile(r"^\s*(input|output|inout)\s+(\w+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^)\s]*)\s*\)")
STRENGTH = re.compile(r"_(\d+)$")


def fail(message):
    sys.exit(f"cosim_to_spice: {message}")


def read_netlist(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = MODULE.findall(text)
    if len(modules) != 1:
        fail(f"{path} must hold exactly one module, found {len(modules)}")
    module, port_list = modules[0]
    ports = [port.strip() for port in port_list.split(",") if port.strip()]
    directions = dict((name, kind) for kind, name in DECLARE.findall(text))
    for port in ports:
        if port not in directions:
            fail(f"port {port} has no direction")
        if directions[port] == "inout":
            fail(f"inout port {port} cannot cross a bridge")

    drivers = {}
    for cell, name, body in INSTANCE.findall(text):
        for pin, net in PIN.findall(body):
            if pin in OUTPUT_PINS and net:
                drivers[net] = cell
    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]
    if not inputs or not outputs:
        fail(f"{module} needs inputs and outputs")
    for port in outputs:
        if port not in drivers:
            fail(f"output {port} has no driving cell")
    return module, ports, inputs, outputs, drivers


def output_cell(driver):
    match = STRENGTH.search(driver)
    strength = match.group(1) if match else "1"
    return f"sg13g2_buf_{strength}"


def write(module, ports, inputs, outputs, drivers, image):
    lines = [
        f".subckt {module} {' '.join(ports + SUPPLY)}",
        "",
        "* input cells",
    ]
    for port in inputs:
        lines.append(f"xin_{port} {port}_cell {port} vdd vss sg13g2_buf_1")

    lines += [
        "",
        "* logic",
        "* bridge and logic delays are kit gate delays in place of the 1 ns XSPICE",
        "* default, which would shift every pin by nanoseconds. Icarus runs the kit",
        "* cells at zero delay, and the 50 ps of the logic stands for about one gate.",
        f"aadc [{' '.join(port + '_cell' for port in inputs)}]"
        f" [{' '.join(port + '_logic' for port in inputs)}] {module}_adc",
        f"alogic [{' '.join(port + '_logic' for port in inputs)}]"
        f" [{' '.join(port + '_logic' for port in outputs)}] {module}_logic",
        f"adac [{' '.join(port + '_logic' for port in outputs)}]"
        f" [{' '.join(port + '_cell' for port in outputs)}] {module}_dac",
        f".model {module}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        " rise_delay=10p fall_delay=10p",
        f".model {module}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=50p",
        f".model {module}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        " t_rise=30p t_fall=30p",
        "",
        "* output cells, as strong as the cells that drive the pins in the netlist",
    ]
    for port in outputs:
        lines.append(f"xout_{port} {port} {port}_cell vdd vss {output_cell(drivers[port])}")
    lines.append(f".ends {module}")
    return lines


def lower_case_copy(image):
    try:
        with open(image, "rb") as handle:
            data = handle.read()
    except OSError as error:
        fail(f"cannot read {image}: {error.strerror}")
    digest = hashlib.sha256(image.encode() + data).hexdigest()[:16]
    copy = os.path.join(tempfile.gettempdir(), f"raise_ctrl_{digest}.vvp")
    if copy != copy.lower():
        fail(f"no lower-case path for {image}: the temporary folder {tempfile.gettempdir()} has capitals")
    with open(copy, "wb") as handle:
        handle.write(data)
    return copy


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog")
    parser.add_argument("image", help="compiled Icarus model, as ngspice will open it")
    parser.add_argument("spice")
    args = parser.parse_args()

    # ngspice lowers the case of a model line, quoted strings included, and
    # signoff substitutes $ROOT in decks only. The path is therefore absolute,
    # and an image under a path with capitals is copied to the temporary
    # folder under a lower-case name made from its path and contents.
    if not os.path.isabs(args.image):
        fail(f"{args.image} is not an absolute path")
    if args.image != args.image.lower():
        args.image = lower_case_copy(args.image)

    module, ports, inputs, outputs, drivers = read_netlist(args.verilog)
    lines = write(module, ports, inputs, outputs, drivers, args.image)
    with open(args.spice, "w") as handle:
        handle.write(f"* generated by scripts/cosim_to_spice.py from {args.verilog}\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
