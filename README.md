# Bodrin

Bodrin is one channel of a multi-channel silicon-strip readout chip in IHP SG13G2, delivered as hard IP. A charge-sensitive amplifier (CSA) with a PMOS input and an AC-coupled NMOS input beside it integrates the holes collected on a DC-coupled 20 pF strip, and a pole-zero-cancelled CR-RC² shaper turns its falling step into a pulse that rises from a ground-referenced baseline and peaks about 90 ns after the charge arrives. The channel runs from one 1.2 V supply (1.14 to 1.26 V), is biased from one 10 µA reference current, and has no trim.

The input transistor is sized analytically. The EKV transconductance interpolation and the moderate-inversion noise factor are fitted to simulations of the kit's sg13_lv_pmos, and the series white, 1/f and parallel noise terms are summed with weights computed from the shaper's own transfer function (`make budget CDET=20p TPEAK=90n`).

```
 strip ─ 42 + 12.7 + 15 Ω ─ in ─┬─[csa]── csaout ─ follower ─ csabuf ─ Rb ─┬─ Cpz ──┬── d ── Rd ── sum ─[integrator1]─ v1 ─[integrator2]─ out
 20 pF, 1.5 MΩ to vref,         │   ▲                                   MOS cap       │                 inverting, Rf1 ∥ Cf1     vbl + G2·(v1 − vref)
 5 nA leakage                   └─[feedback: Mf ∥ Cf]                                 │                                          buffered vref and vbl
                                     └── 10 copies of Mf ─────────────────────────────┘
 ibias ─[bias]─ CSA biases, vgf, vref, vbl, nbias ─► every block
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the supply and bias, the power by block, the specification table at the five corners, the main curves, the noise model's tables and the records outside the specification, each from the run that it names. `make datasheet` writes it. The CSA core and its feedback are drawn (`make layout`), pass DRC and LVS in `signoff run signoff/csa.toml`, and are simulated from their extracted netlists (`make extract`) with every other block on its schematic.

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons and figures in `signoff/pending`. The design review table, `doc/design_review.rst`, lists each finding of the plan's review with the run that covers it, and `doc/design_notes.rst` records each design failure with its cause and fix.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (version 0.3.0), ngspice 45, xschem, Magic, netgen, the `signoff` command and Python 3 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make netlists` | Netlists the leaf-cell schematics with xschem into `build/xschem/CELL.spice`, which every configuration simulates. |
| `make typ` | Runs every bench at the typical corner and prints its figures. |
| `make check` | Runs the unit tests, builds the layouts and the merged CSA netlist, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. This is what CI runs. |
| `make budget CDET=20p TPEAK=90n` | Fits the EKV model to the kit, prints the noise budget and the chosen input width, length and current, and writes `build/budget/budget.json`. |
| `make corners` | Runs every bench at every corner. |
| `make mc` | Runs the mismatch benches with 30 fixed-seed samples at typical and prints each figure's mean, sigma and extreme samples. |
| `make model` | Runs the `model` bench at every corner and prints the noise model's tables: ENC against the detector capacitance (5 to 40 pF) with its terms, the gain and the baseline sigma with its offset sources, and the worst corner of each figure. |
| `make records` | Runs the leakage, supply and power-by-block records of `benches/records.toml` at tt and ff_hot, and the noise bench at 10 and 30 pF, outside the sign-off. |
| `make crossings` | Runs the channel benches once at the crossing corners of `benches/crossings.toml` (ff at 1.14 V and 85 °C, and each process corner with the opposite passive corner), outside the sign-off. |
| `make layout` | Draws `csa` and `feedback` in Magic and writes `build/layout/CELL.gds`. |
| `make extract` | Extracts `csa` with Magic and writes `build/merged/csa.spice`, with each set of parallel fingers as one device. Both configurations simulate this netlist. |
| `make layout-png` | Draws the layout pictures of the datasheet and writes the cell sizes to `build/layout/area.txt`. |
| `make datasheet` | Runs the sign-off, the records and the crossings, then writes `doc/datasheet.md` and its plots in `doc/datasheet/`. |
| `make pex` | Checks both extracted cells with `signoff extract`, then runs every channel bench on them at every corner. |

`signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One file a block. Leaf cells as xschem schematics: `csa`, `feedback`, `differentiator`, `opamp`, `buffer` (vbl), `refbuffer` (vref), `bias`. Levels above as SPICE subcircuits: `integrator1`, `integrator2`, `channel`. |
| `benches/` | One ngspice testbench a figure group, the detector model and the noise-contributor ranking. |
| `bodrin/` | The input-transistor budget (EKV fit, shaper weights, simulator runs and the search), the noise model and its bench, the finger merging of extracted netlists, the mismatch statistics and the datasheet writer. |
| `layout/` | The Magic scripts that draw `csa` and `feedback`, and the configuration for Magic's own extraction of them. |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items. |
| `tests/` | Unit tests and their input cases, and the planted faults that the sign-off must catch. |
| `doc/` | The datasheet and its plots (generated by `make datasheet`), the layout pictures (`make layout-png`), the design review table and the design notes. |
