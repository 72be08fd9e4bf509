# Thali

Thali is a Python library of IHP SG13G2 layout primitives, and of the blocks built from them, for the analog front end of short-reach optical receivers. A primitive is an array of one kit device (npn13G2, rppd, cap_cmim or sg13_lv_nmos) described by a dataclass. The tiler draws the array with the kit's SG13_dev PCells through `klayout.db`, and the netlister writes its SPICE from the same dataclass. The first block is a differential shunt-feedback transimpedance amplifier for an 850 nm avalanche photodiode, followed in the next release by a CTLE and a limiting stage.

## Set-up

```
make        # installs the package and builds every GDS, netlist, model and view into build/
make test   # runs pytest, then signoff run signoff/tia.toml
```

`make layout` rebuilds only `build/gds`, `build/netlist` and the own extraction (`build/extracted`, `build/own`) from the sources in the current folder. The planted faults use it, so that each is judged on its own extraction.

## Drawing an array

An array is a Device, a Pattern of labels and the nets of each label, drawn by the tiler and written by the netlister from the same object. The generators of `thali/library.py` fill in the nets and rings. Sizes are in metres and are held to the kit's ranges when the Device is made.

```python
from thali import build, library
from thali.primitives import Device

unit = Device("rppd", {"w": 1e-6, "l": 4e-6, "b": 0})
pair = library.rppd_pair("my_pair", 4, unit, side_a=("PA", "NA"), side_b=("PB", "NB"))
build.write_array(pair, "out")    # out/gds/my_pair.gds, out/netlist/my_pair.spice and .cdl
```

```
echo my_pair > out/cells.txt
python3 -m thali.invariants --build out --judge    # kit LVS and the layout invariants, exit 1 on a broken limit
python3 -m thali.library --list                     # every array of the library and of its blocks
python3 -m thali.library hbt_pair_2 --out out       # one of them drawn
```

A block places arrays and smaller blocks by a floorplan of places, tracks and taps (`thali/assemble.py`). An inner block's probe labels are not ports, so the TIA can be placed in a block of one's own, and the assembler refuses two nets' wires that touch or come closer than the metal's space rule.

## Tools

The project needs the machine's `signoff` command, which runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at every corner and plants the faults. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

The kit's own KLayout LVS (`run_lvs.py`) is run by `python3 -m thali.invariants` on every array and every assembled block, beside the layout invariants. It also needs KLayout, Magic, Netgen and ngspice, and the ihp-sg13g2 kit under `PDK_ROOT`.

## Layout

| Path | Contents |
|---|---|
| `thali/primitives.py` | Device, Pattern, Array and Ring dataclasses |
| `thali/pdk.py` | layer table, rule values with the kit's rule names, PCell loading |
| `thali/tiler.py`, `thali/rings.py`, `thali/route.py` | layout generators: placement of every array, guard rings, shapes and vias |
| `thali/wiring/` | wiring of each device kind: the HBT pairs' grid, and stubs to packed tracks for rppd, cap_cmim and sg13_lv_nmos |
| `thali/netlist.py` | SPICE in the kit's syntax and in the KLayout deck's syntax |
| `thali/assemble.py` | block assembler: places a block's arrays and inner blocks by a floorplan and draws each net on named tracks |
| `thali/library.py` | array generators (HBT pair, rppd pair and string, cap_cmim array, NMOS mirror and pair) and the library's own arrays; `make layout` draws them and every array of the blocks, and `python3 -m thali.library --list` lists them |
| `thali/blocks/tia.py` | TIA topology, sizing and the floorplans of the core and of the block, from which `make layout` writes `build/gds/tia_core.gds`, `build/gds/tia.gds` and their netlists |
| `thali/extraction.py` | the own extraction: Magic's netlist from `signoff extract` with a `klayout.pex` resistance network on every net that touches an npn13G2 or can carry DC, which signoff judges in its place, and a side table of each resistor's layer and width or cuts (`python3 -m thali.extraction`) |
| `thali/current_density.py` | the current of every wiring resistor at the operating point against the Process Specification's limits, the `current_density` bench (`python3 -m thali.current_density`) |
| `thali/parasitics.py`, `thali/predict.py` | the core's fast-net capacitance against its budget, and the ac bench rerun with it (`python3 -m thali.parasitics`, `python3 -m thali.predict`) |
| `thali/invariants/` | KLayout LVS per array and block, and the layout invariants (`python3 -m thali.invariants`) |
| `thali/photodiode.py` | photocurrent from optical power, noise sizing, writer of `models/` |
| `thali/eye.py` | eye and Vce figures of a transient run (`python3 -m thali.eye`) |
| `thali/noise_check.py` | the noise bench's check of its own spectra (`python3 -m thali.noise_check`) |
| `models/` | photodiode model, PRBS7 photocurrent source and mean photocurrent, generated and committed |
| `benches/` | ngspice testbenches: `ac.sp`, `noise.sp`, `op.sp`, `eye.sp` and `current_density.sp` of the TIA, and `photodiode.sp` |
| `signoff/` | `tia.toml`, the locked `tia.limits.toml` and the open items in `pending` |
| `tests/` | pytest files, `cases/` written here, `fixtures/` taken from elsewhere, `faults/*.patch` |
| `doc/` | design notes of the arrays, the TIA and the photodiode, and the design review table |
