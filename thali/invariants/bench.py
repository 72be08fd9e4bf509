import os
from collections import namedtuple

from thali.invariants import InvariantError, centroid, edges, gds, inductors, lvs, rings
from thali.invariants.devices import place
from thali.invariants.kinds import INDUCTOR_CLASSES, KINDS
from thali.invariants.nets import Nets

FIGURES = ("lvs_mismatches", "centroid_offset_nm", "edges_without_dummy", "rings_missing", "inductors")

Report = namedtuple("Report", "name schematic extracted arrays matched mismatches rings inductors notes",
                    defaults=((),))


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

    # kit extraction: the arrays in one run, side by side, and each block that places them in a
    # run of its own, because its copies of the array cells would clash with theirs
    blocks = [name for name in names if placed_cells(inputs[name][1]) & set(names)]
    arrays = [name for name in names if name not in blocks]
    if not arrays:
        raise InvariantError("the build lists blocks only, and no array")
    gds_path, cdl_path, top = lvs.merge([(name, *inputs[name][3:]) for name in arrays], run_dir)
    databases = dict.fromkeys(arrays, lvs.load(lvs.run(gds_path, cdl_path, top, run_dir)))
    for name in blocks:
        databases[name] = lvs.load(lvs.run(*inputs[name][3:5], name, os.path.join(run_dir, name)))
    return [inspect_cell(name, *inputs[name][:3], databases[name], name in blocks) for name in names]


def placed_cells(cell):
    """Names of every cell under cell."""
    layout = cell.layout()
    return {layout.cell(index).name for index in cell.called_cells()}


def inspect_cell(name, layout, cell, schematic, database, block=False):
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
    matched, mismatches, notes = lvs.compare(database, pair, inner=block)
    return Report(name, schematic, extracted, arrays, matched, mismatches, ring_results,
                  inductors.count(extracted, pcells, cell), notes)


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
                     f"{report.matched['device']} device, {report.matched['subcircuit']} subcircuit and "
                     f"{report.matched['net']} net pairs matched" +
                     (f", and {report.matched['circuit']} circuits of the cells it places" if report.matched["circuit"] > 1
                      else ""))
        lines += [f"{report.name}: {note}" for note in report.notes]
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
