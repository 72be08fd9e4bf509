import os
from collections import namedtuple

from thali.invariants import InvariantError, centroid, edges, gds, inductors, lvs, rings
from thali.invariants.devices import place
from thali.invariants.kinds import INDUCTOR_CLASSES, KINDS
from thali.invariants.nets import Nets

Report = namedtuple("Report", "name schematic extracted arrays matched mismatches rings inductors")


def cells(build):
    path = os.path.join(build, "cells.txt")
    try:
        with open(path) as handle:
            names = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise InvariantError(f"{path}: unreadable ({error})")
    if not names:
        raise InvariantError(f"{path} lists no cell")
    if len(set(names)) != len(names):
        raise InvariantError(f"{path} lists a cell twice")
    return names


def group(placed):
    arrays = {}
    for device in placed:
        arrays.setdefault(device.array, []).append(device)
    return arrays


def inspect(build, names, run_dir):
    """Reports of every cell, from one kit LVS run over all of them."""
    # inputs, read before any tool runs
    inputs = {}
    for name in names:
        gds_path = os.path.join(build, "gds", name + ".gds")
        cdl_path = os.path.join(build, "netlist", name + ".cdl")
        layout, cell = gds.read(gds_path, name)
        count, pins = lvs.schematic(cdl_path, name)
        inputs[name] = (layout, cell, count, gds_path, cdl_path, pins)

    # kit extraction
    gds_path, cdl_path, top = lvs.merge([(name, *item[3:]) for name, item in inputs.items()], run_dir)
    database = lvs.load(lvs.run(gds_path, cdl_path, top, run_dir))
    return [inspect_cell(name, *inputs[name][:3], database) for name in names]


def inspect_cell(name, layout, cell, schematic, database):
    held, pcells = gds.survey(cell)
    if not held:
        raise InvariantError(f"{name}: no cell in its hierarchy holds a kit device PCell or device marker")
    pair = lvs.pair(database, name)
    extracted = lvs.devices(database, name, layout.dbu)
    if not any(device.kind not in INDUCTOR_CLASSES for device in extracted):
        raise InvariantError(f"{name}: the kit LVS extracted no device")

    # devices into arrays
    geometry = gds.Geometry(cell)
    markers = {kind: gds.markers(cell, kind, geometry) for kind in KINDS}
    placed = place(extracted, markers, geometry)
    arrays = group(placed)
    if set(arrays) != held:
        raise InvariantError(f"{name}: the hierarchy holds arrays {sorted(held)}, "
                             f"devices were recognised in {sorted(arrays)}")
    shapes = sum(len(found) for found in markers.values())
    from_pcells = sum(count for kit, count in pcells.items() if kit in gds.DEVICE_PCELLS)
    if len(placed) != shapes or len(placed) < from_pcells:
        raise InvariantError(f"{name}: {len(placed)} devices recognised, {shapes} marker shapes "
                             f"and {from_pcells} kit device PCells in the layout")

    # checks
    checker = rings.Rings(geometry, Nets(geometry))
    ring_results = [(array, device, checker.failure(device))
                    for array, devices in arrays.items() for device in devices if KINDS[device.kind].rings]
    matched, mismatches = lvs.compare(database, pair)
    return Report(name, schematic, extracted, arrays, matched, mismatches, ring_results,
                  inductors.count(extracted, pcells, cell))


def labelled(reports):
    """Arrays of all cells under one name each."""
    return {report.name if array == report.name else f"{report.name}/{array}": devices
            for report in reports for array, devices in report.arrays.items()}


def lvs_figure(reports, run_dir):
    bad = [report for report in reports if report.mismatches]
    lines = [f"kit run_lvs.py {' '.join(lvs.OPTIONS)} in {run_dir}, one run over every cell placed side by side "
             f"in {lvs.TOP}, each cell matched as a circuit of its own"]
    for report in reports:
        lines.append(f"{report.name}: {len(report.extracted)} devices extracted, {report.schematic} in the .cdl, "
                     f"{report.matched['device']} device and {report.matched['net']} net pairs matched")
    for report in bad:
        lines.append(f"{report.name}: " + "; ".join(report.mismatches))
    return len(bad), lines


def figures(reports, run_dir):
    """(name, value, comment lines) for the five figures."""
    arrays = labelled(reports)
    if len(arrays) < len(reports):
        raise InvariantError(f"{len(reports)} cells listed, {len(arrays)} arrays recognised")
    ring_results = [(report.name if array == report.name else f"{report.name}/{array}", device, reason)
                    for report in reports for array, device, reason in report.rings]
    return [
        ("lvs_mismatches",) + lvs_figure(reports, run_dir),
        ("centroid_offset_nm",) + centroid.figure(arrays),
        ("edges_without_dummy",) + edges.figure(arrays),
        ("rings_missing",) + rings.figure(ring_results),
        ("inductors",) + inductors.figure({report.name: report.inductors for report in reports}),
    ]
