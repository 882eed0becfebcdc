#!/usr/bin/env python3
# ==============================================================================
# device_tables.py    gm/ID and gate-current tables of the kit's MOS
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from alcap import kit  # noqa: E402

# ------------------------------------------------------------------------------
# Sweep set-up
# ------------------------------------------------------------------------------

DEVICES = {
    # name: (polarity, lengths in um)
    "sg13_lv_nmos": (+1, [0.13, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "sg13_lv_pmos": (-1, [0.13, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "sg13_hv_nmos": (+1, [0.45, 1.0, 2.0, 4.0, 8.0]),
    "sg13_hv_pmos": (-1, [0.40, 1.0, 2.0, 4.0, 8.0]),
}
TABLE_CORNERS = ["tt", "ss_cold", "ff_hot"]
LEAK_CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold"]
WIDTH_UM = 10.0
VDS = 0.6
VGS_STEP = 0.02
COLUMNS = ["l_um", "vgs", "id_a", "gm_id", "id_w", "gds_w", "cgg_w", "gm_gds", "ft_hz", "vth"]
PARAMS = ["ids", "gm", "gds", "cgg", "vth"]

# Gate current at the bias of the devices that touch X and T, and at full drive.
LEAK_POINTS = [(0.7, 0.6), (1.2, 0.6), (0.3, 0.0)]
LEAK_GEOMETRY = (10.0, 1.0)


def instance(device, index):
    return f"@n.xm{index}.n{device}"


def sweep_deck(device, corner):
    polarity, lengths = DEVICES[device]
    lines = [f"* {device} gm/ID sweep at {corner}", kit.header(corner)]
    lines.append(f"vg g 0 0")
    lines.append(f"vd d 0 {polarity * VDS}")
    for index, length in enumerate(lengths):
        lines.append(f"vs{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 {device} w={WIDTH_UM}u l={length}u")
    saves = " ".join(f"{instance(device, i)}[{p}]" for i in range(len(lengths)) for p in PARAMS)
    stop = polarity * 1.2
    step = polarity * VGS_STEP
    lines += [
        ".option gmin=1e-18",
        ".control",
        f"save {saves}",
        f"dc vg 0 {stop} {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leak_deck(device, corner):
    polarity, _ = DEVICES[device]
    width, length = LEAK_GEOMETRY
    lines = [f"* {device} gate current at {corner}", kit.header(corner)]
    for index, (vgs, vds) in enumerate(LEAK_POINTS):
        lines.append(f"vg{index} g{index} 0 {polarity * vgs}")
        lines.append(f"vd{index} d{index} 0 {polarity * vds}")
        lines.append(f"xm{index} d{index} g{index} 0 0 {device} w={width}u l={length}u")
    lines += [".option gmin=1e-18", ".control", "op"]
    for index in range(len(LEAK_POINTS)):
        lines.append(f"print {instance(device, index)}[ige]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------

def read_sweep(path, device):
    polarity, lengths = DEVICES[device]
    text = pathlib.Path(path).read_text().split("\n")
    names = text[0].split()
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as error:
        raise kit.KitError(f"garbled sweep output {path}: {error}")
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise kit.KitError(f"sweep output {path} has {data.shape} values for {len(names)} names")
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        column = {p: data[:, names.index(f"{instance(device, index)}[{p}]")] for p in PARAMS}
        current = np.abs(column["ids"])
        gm = np.abs(column["gm"])
        gds = np.abs(column["gds"])
        cgg = np.abs(column["cgg"])
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(current > 0, gm / current, 0.0)
            gm_gds = np.where(gds > 0, gm / gds, 0.0)
            ft = np.where(cgg > 0, gm / (2 * np.pi * cgg), 0.0)
        for k in range(len(vgs)):
            rows.append([length, vgs[k], current[k], gm_id[k], current[k] / WIDTH_UM,
                         gds[k] / WIDTH_UM, cgg[k] / WIDTH_UM, gm_gds[k], ft[k],
                         abs(column["vth"][k])])
    return rows


def read_leak(log, device):
    values = []
    for line in log.splitlines():
        if "[ige]" in line and "=" in line:
            values.append(float(line.split("=")[1]))
    if len(values) != len(LEAK_POINTS):
        raise kit.KitError(f"{device}: expected {len(LEAK_POINTS)} gate currents, read {len(values)}")
    return values


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_table(path, header_lines, columns, rows, formats):
    with open(path, "w") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f % v for f, v in zip(formats, row)) + "\n")


def main():
    parser = argparse.ArgumentParser(description="gm/ID and gate-current tables of the kit's MOS")
    parser.add_argument("--out", default="tables", help="folder for the tables")
    parser.add_argument("--work", default="build/tables", help="folder for the ngspice runs")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    work = pathlib.Path(args.work)
    out.mkdir(parents=True, exist_ok=True)

    generator = "generated by scripts/device_tables.py from the kit's ngspice models; do not edit"

    for device in DEVICES:
        for corner in TABLE_CORNERS:
            folder = work / f"{device}_{corner}"
            kit.run_deck(sweep_deck(device, corner), folder)
            rows = read_sweep(folder / "sweep.txt", device)
            process, vdd, temp, _ = kit.CORNERS[corner]
            header = [generator,
                      f"{device} at {corner} ({process}, {temp} C), W = {WIDTH_UM} um, "
                      f"|VDS| = {VDS} V, VSB = 0; per-width figures are per um",
                      "units: um, V, A, 1/V, A/um, S/um, F/um, 1, Hz, V"]
            formats = ["%.2f", "%.3f", "%.4e", "%.3f", "%.4e", "%.4e", "%.4e", "%.1f", "%.4e", "%.4f"]
            write_table(out / f"{device}_{corner}.csv", header, COLUMNS, rows, formats)
            print(f"{device} {corner}: {len(rows)} points")

    leak_rows = []
    for device in DEVICES:
        for corner in LEAK_CORNERS:
            log = kit.run_deck(leak_deck(device, corner), work / f"{device}_{corner}_gate")
            for (vgs, vds), current in zip(LEAK_POINTS, read_leak(log, device)):
                leak_rows.append([device, corner, LEAK_GEOMETRY[0], LEAK_GEOMETRY[1], vgs, vds,
                                  abs(current)])
    header = [generator,
              "gate current magnitude at three biases; ff_cold is ff at 1.26 V and 0 C",
              "units: um, V, A"]
    write_table(out / "gate_current.csv", header,
                ["device", "corner", "w_um", "l_um", "vgs", "vds", "ig_a"], leak_rows,
                ["%s", "%s", "%.1f", "%.2f", "%.2f", "%.2f", "%.3e"])
    print(f"gate current: {len(leak_rows)} points")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, OSError) as error:
        sys.exit(f"device_tables: {error}")
