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

Every figure below comes from the schematic netlists (transistors, the kit's rppd and cap_cmim, estimated wire loads), simulated by `signoff sim signoff/bodrin.toml BENCH --corner CORNER` at the five corners of the configuration (`make corners`; the baseline from `make mc`). The CSA is not drawn yet, so no figure is extracted.

| Row | Limit | tt | Worst corner | Status | Run |
|---|---|---|---|---|---|
| Function, 4 fC pulse (`pulse`) | 70 to 210 mV | 139.0 mV | 125.3 mV at ss_hot | met | `make corners` |
| ENC (`noise`) | ≤ 900 e- | 821 e- | 976 e- at ff_hot | **not met** | `make corners` |
| ENC at typical, stretch (`noise`) | ≤ 700 e- | 821 e- | | not met, gates nothing | `make corners` |
| Peaking time, 4 fC (`pulse`) | 72 to 108 ns | 88.4 ns | 106.3 ns at ss_hot, 74.0 ns at ff_cold | met | `make corners` |
| Gain, 4 fC (`pulse`) | 29.75 to 40.25 mV/fC | 34.7 | 31.3 at ss_hot, 38.4 at ff_cold | met | `make corners` |
| INL, 0.5 to 15 fC (`linearity`) | ≤ 2 % | 0.52 % | 0.76 % at ff_cold | met | `make corners` |
| Baseline σ, 30 samples (`baseline`) | ≤ 8 mV | 5.35 mV | tt only | met | `make mc` |
| Recovery after 15 fC (`recovery`) | ≤ 3 µs | 0.32 µs | 0.47 µs at ff_hot | met | `make corners` |
| Supply power (`power`) | ≤ 4 mW | 3.12 mW | tt only | met | `make typ` |
| CSA loop phase margin (`loop_csa`) | ≥ 60° | 117° | 111° at ss_cold | met | `make corners` |
| integrator1 phase margin (`loop_int`) | ≥ 60° | 93° | 72° at ss_cold | met | `make corners` |
| integrator2 phase margin (`loop_int`) | ≥ 60° | 73° | 60.8° at ff_hot | met | `make corners` |
| Model against .noise (`model`) | ≤ 15 % | | | not built | none |
| Start-up from a supply ramp (`startup`) | ≤ 300 µs | 239 µs | 280 µs at ss_hot | met | `make corners` |
| vref disturbance by 15 fC (`recovery`) | ≤ 1 mV | 0.02 mV | 0.04 mV at ff_cold | met | `make corners` |
| vref above in (`csa_dc`) | 5 to 15 mV | 9.4 mV | 8.05 mV at ff_cold, 11.0 mV at ss_hot | met | `make corners` |
| σ of vref above in, 30 samples (`csa_dc`) | ≤ 0.6 mV | 0.52 mV | tt only | met | `make mc` |
| CSA open-loop gain (`loop_csa`) | ≥ 80 dB | 88.4 dB | 83.1 dB at ss_hot | met | `make corners` |
| σ of the op-amp offset, 30 samples (`opamp_ac`) | ≤ 0.5 mV | 0.43 mV | tt only | met | `make mc` |
| Buffer loop phase margin (`loop_int`) | ≥ 60° | 83° | 74° at ff_hot | met | `make corners` |

The rows from the start-up row down are the project's own, beside the specification's. Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`.

At the crossing corners (`make crossings`), ENC reaches 978 e- at ff, 1.14 V, 85 °C and 995 e- at ss, 85 °C with bcs passives, and ff, 85 °C with wcs passives peaks at 112.3 ns with a gain of 27.3 mV/fC. Every other figure there is within its limit.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (version 0.3.0), ngspice 45, the `signoff` command and Python 3 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make typ` | Runs every bench at the typical corner and prints its figures. |
| `make check` | Runs the unit tests, builds the layouts and the merged CSA netlist, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. This is what CI runs. |
| `make budget CDET=20p TPEAK=90n` | Fits the EKV model to the kit, prints the noise budget and the chosen input width, length and current, and writes `build/budget/budget.json`. |
| `make corners` | Runs every bench at every corner. |
| `make mc` | Runs the mismatch benches with 30 fixed-seed samples at typical and prints each figure's mean, sigma and extreme samples. |
| `make records` | Runs the leakage and supply records of `benches/records.toml` at tt and ff_hot, outside the sign-off. |
| `make crossings` | Runs the channel benches once at the crossing corners of `benches/crossings.toml` (ff at 1.14 V and 85 °C, and each process corner with the opposite passive corner), outside the sign-off. |
| `make layout` | Draws `csa` and `feedback` in Magic and writes `build/layout/CELL.gds`. |
| `make extract` | Extracts `csa` with Magic and writes `build/merged/csa.spice`, with each set of parallel fingers as one device. Both configurations simulate this netlist. |
| `make pex` | Checks both extracted cells with `signoff extract`, then runs every channel bench on them at every corner. |

`signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. Leaf cells: `csa`, `feedback`, `differentiator`, `opamp`, `buffer` (vbl), `refbuffer` (vref), `bias`. Levels above: `integrator1`, `integrator2`, `channel`. |
| `benches/` | One ngspice testbench a figure group, the detector model and the noise-contributor ranking. |
| `bodrin/` | The input-transistor budget (EKV fit, shaper weights, simulator runs and the search), the finger merging of extracted netlists and the mismatch statistics. |
| `layout/` | The Magic scripts that draw `csa` and `feedback`, and the configuration for Magic's own extraction of them. |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items. |
| `tests/` | Unit tests and their input cases, and the planted faults that the sign-off must catch. |
| `doc/` | The design review table and the design notes. |
