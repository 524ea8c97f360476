#!/usr/bin/env python3
# MOS terminal stress from a transient

import argparse
import math
import os
import re
import sys

import numpy as np

GROUND = {"0", "gnd"}
PAIRS = (("Vgs", 1, 2), ("Vgd", 1, 0), ("Vds", 0, 2))
CHUNK = 4096


class InputError(Exception):
    pass


def display_name(instance):
    """m.xadc.xcdn.xmshn.msky130_fd_pr__nfet_01v8 -> xadc.xcdn.xmshn"""
    name = instance[2:] if instance.lower().startswith("m.") else instance
    head, _, last = name.rpartition(".")
    if head and last.lower().startswith("msky130_fd_pr__"):
        return head
    return name


def read_devices(path):
    """Every MOS of an expanded ngspice listing, as (name, drain, gate, source)."""
    if not os.path.isfile(path):
        raise InputError(f"no device listing at {path}")
    devices = []
    title = None
    with open(path, errors="replace") as listing:
        for line in listing:
            # Take numbered lines only, and not the deck's title, which may begin with m
            numbered = re.match(r"^\s*\d+\s*:\s*(.*)$", line)
            if not numbered:
                if title is None and line.strip():
                    title = line.strip()
                continue
            text = numbered.group(1).strip()
            if not text or text[0] not in "mM" or text == title:
                continue
            words = text.split()
            if len(words) < 6:
                raise InputError(f"MOS line with too few terminals in {path}: {text[:80]}")
            drain, gate, source = (word.lower() for word in words[1:4])
            devices.append((display_name(words[0]), drain, gate, source))
    if not devices:
        raise InputError(f"no MOS in the device listing {path}")
    return devices


def read_header(raw, path):
    header = {}
    names = []
    listed = False
    while True:
        line = raw.readline()
        if not line:
            raise InputError(f"{path} ends inside its header")
        text = line.decode("latin-1").rstrip("\r\n")
        if text.strip() in ("Binary:", "Values:"):
            return header, names, text.strip()
        if text.strip() == "Variables:":
            listed = True
            continue
        if text.startswith("\t") or text.startswith(" "):
            fields = text.split()
            if len(fields) < 3 or not listed:
                raise InputError(f"garbled variable line in {path}: {text!r}")
            names.append(fields[1].lower())
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise InputError(f"garbled header line in {path}: {text!r}")
        header[key.strip().lower().replace("no. ", "")] = value.strip()


def read_raw(path):
    """ngspice raw file (binary or ASCII, real) as (vector names, points x vectors)."""
    if not os.path.isfile(path):
        raise InputError(f"no raw file at {path}")
    with open(path, "rb") as raw:
        header, names, kind = read_header(raw, path)
        try:
            count = int(header["variables"])
            points = int(header["points"])
        except (KeyError, ValueError):
            raise InputError(f"{path} does not give its vector and point counts")
        if "complex" in header.get("flags", "").lower():
            raise InputError(f"{path} holds complex data, not a transient")
        if count != len(names) or count < 2:
            raise InputError(f"{path} lists {len(names)} vectors against {count} announced")
        if names[0] != "time":
            raise InputError(f"{path} is not a transient: its first vector is {names[0]}")
        if points < 2:
            raise InputError(f"{path} holds {points} points")
        if kind == "Binary:":
            start = raw.tell()
            size = os.path.getsize(path) - start
            if size < 8 * count * points:
                raise InputError(f"{path} is cut short: {size} bytes of data for "
                                 f"{points} points of {count} vectors")
            data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
        else:
            words = raw.read().decode("latin-1").split()
            if len(words) < (count + 1) * points:
                raise InputError(f"{path} is cut short: {len(words)} values for "
                                 f"{points} points of {count} vectors")
            try:
                table = np.array(words[:(count + 1) * points], dtype=float)
            except ValueError:
                raise InputError(f"{path} holds a value that is not a number")
            data = table.reshape(points, count + 1)[:, 1:]
    for first in range(0, points, CHUNK):
        if not np.all(np.isfinite(data[first:first + CHUNK])):
            raise InputError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return names, data


def node_columns(devices, names):
    """Each device's drain, gate and source column; the last column stands for ground."""
    column = {}
    for index, name in enumerate(names):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        column.setdefault(node, index)
    ground = len(names)
    table = np.empty((len(devices), 3), dtype=int)
    for row, (device, *terminals) in enumerate(devices):
        for place, node in enumerate(terminals):
            if node in GROUND:
                table[row, place] = ground
            elif node in column:
                table[row, place] = column[node]
            else:
                raise InputError(f"node {node} of {device} is not in the raw file")
    return table


def stress(devices, names, data):
    """Largest |Vgs|, |Vgd|, |Vds| of each device, with the pair and the point where it is."""
    table = node_columns(devices, names)
    worst = np.full(len(devices), -1.0)
    pair = np.zeros(len(devices), dtype=int)
    point = np.zeros(len(devices), dtype=int)
    for start in range(0, len(data), CHUNK):
        block = data[start:start + CHUNK]
        block = np.hstack([block, np.zeros((len(block), 1))])
        terminals = [block[:, table[:, place]] for place in range(3)]
        for index, (_, first, second) in enumerate(PAIRS):
            across = np.abs(terminals[first] - terminals[second])
            at = np.argmax(across, axis=0)
            peak = across[at, np.arange(len(devices))]
            better = peak > worst
            worst[better] = peak[better]
            pair[better] = index
            point[better] = start + at[better]
    return worst, pair, point


def main():
    parser = argparse.ArgumentParser(description="Largest |Vgs|, |Vgd|, |Vds| of any MOS")
    folder = os.environ.get("SIGNOFF_DIR", "")
    parser.add_argument("--devices", default=os.path.join(folder, "stress_devices.txt"),
                        help="ngspice 'listing e' output (default $SIGNOFF_DIR/stress_devices.txt)")
    parser.add_argument("--raw", default=os.path.join(folder, "stress.raw"),
                        help="ngspice raw file with every node (default $SIGNOFF_DIR/stress.raw)")
    parser.add_argument("--over", type=float, default=1.98,
                        help="list every device above this many volts (default 1.98)")
    parser.add_argument("--top", type=int, default=10, help="devices to list, worst first")
    options = parser.parse_args()

    try:
        print(f"stress: reading devices from {options.devices}", flush=True)
        devices = read_devices(options.devices)
        print(f"stress: {len(devices)} MOS", flush=True)
        print(f"stress: reading waveforms from {options.raw}", flush=True)
        names, data = read_raw(options.raw)
        print(f"stress: {len(names)} vectors, {len(data)} points, "
              f"{data[0, 0] * 1e6:.3f} to {data[-1, 0] * 1e6:.3f} us", flush=True)
        worst, pair, point = stress(devices, names, data)
    except InputError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1

    # List the worst devices, the worst of each block and every device above --over
    order = np.argsort(-worst, kind="stable")
    def describe(row):
        return (f"{devices[row][0]}  {PAIRS[pair[row]][0]} {worst[row]:.4f} V "
                f"at {data[point[row], 0] * 1e6:.4f} us")

    print(f"stress: the {min(options.top, len(devices))} worst devices", flush=True)
    for row in order[:options.top]:
        print(f"  {describe(row)}")
    print("stress: the worst device of each block", flush=True)
    blocks = {}
    for row in order:
        blocks.setdefault(".".join(devices[row][0].split(".")[:2]), row)
    for row in blocks.values():
        print(f"  {describe(row)}")
    over = [row for row in order if worst[row] > options.over]
    print(f"stress: {len(over)} devices above {options.over:g} V")
    for row in over:
        print(f"  over: {describe(row)}")

    top = order[0]
    if not math.isfinite(worst[top]) or worst[top] < 0:
        print("stress: error: no stress was computed", file=sys.stderr)
        return 1
    print(f"stress: worst {describe(top)}")
    print(f"stress_v = {worst[top]:.4f}")
    print(f"stress_time_us = {data[point[top], 0] * 1e6:.4f}")
    print(f"stress_devices_over = {len(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
