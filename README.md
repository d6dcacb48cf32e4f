# Bodrin

Bodrin is one channel of a multi-channel silicon-strip readout chip in IHP SG13G2, delivered as hard IP. A charge-sensitive amplifier (CSA) with a PMOS input and an AC-coupled NMOS input beside it integrates the holes collected on a DC-coupled 20 pF strip, and a pole-zero-cancelled CR-RC² shaper turns its falling step into a pulse that rises from a ground-referenced baseline and peaks about 90 ns after the charge arrives. The channel runs from one 1.2 V supply (1.14 to 1.26 V), is biased from one 10 µA reference current, and has no trim.

The input transistor is sized analytically. The EKV transconductance interpolation and the moderate-inversion noise factor are fitted to simulations of the kit's sg13_lv_pmos, and the series white, 1/f and parallel noise terms are summed with weights computed from the shaper's own transfer function (`make budget CDET=20p TPEAK=90n`).

```
 strip ─ 42 + 12.7 + 15 Ω ─ in ─┬─[csa]── csaout ─ follower ─ csabuf ─ Rb ─┬─ Cpz ──┬── d ── Rd ── sum ─[integrator1]─ v1 ─[integrator2]─ out
 20 pF, 1.5 MΩ to vref,         │   ▲                                   MOS cap       │                 inverting, Rf1 ∥ Cf1     vbl + G2·(v1 − vref)
 5 nA leakage                   └─[feedback: Mf ∥ Cf]                                 │                                          buffered vref and vbl
                                     ├── 10 copies of Mf ─────────────────────────────┘
                                     └── 4 fast copies of Mf ── pzf (fast path's CR node)
 ibias ─[bias]─ CSA biases, vgf, vref, vbl, nbias ─► every block
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the supply and bias, the power by block, the specification table at the five corners, the main curves, the noise model's tables and the records outside the specification, each from the run that it names. `make datasheet` writes it. The CSA core and its feedback are drawn (`make layout`), pass DRC and LVS in `signoff run signoff/csa.toml`, and are simulated from their extracted netlists (`make extract`) with every other block on its schematic. `csa` holds 71 devices in 161 × 276 µm, and `feedback` holds 16 (Mf, Cf, ten slow and four fast pole-zero copies) in 55.4 × 12.3 µm.

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons and figures in `signoff/pending`. The design review table, `doc/design_review.rst`, lists each finding of the plan's review with the run that covers it, and `doc/design_notes.rst` records each design failure with its cause and fix.

## Fast path

A CR-RC³ fast path for timing taps the CSA's buffered output `csabuf`. Cdf (four units of Cf) and Rdf form the CR into `df`, and four copies of Mf in `feedback` cancel the CSA's pole there as in the slow path. Three differential stages, each a weak-inversion NMOS pair with rppd loads and a capacitor for one 10 ns pole, follow. They are biased by a cascoded beta multiplier referenced to an rppd, and each tail is a cascoded copy of its diode at the same drain voltage, so each stage's gm·R follows a ratio of two rppd resistors. The third stage drives `fout`, which rises from a baseline near vbl. The first pair reads `df` against `fref`, the far end of Rdf, which follows vref through a 200 kΩ filter, so the charge that each pulse drives through Rdf stays common mode and off vref. The baseline holder `fastholder` compares `fout` with vbl in a slow OTA, holds the result on a cap_cmim, and feeds `df` through a PMOS the current that the Mf copies take from it, so leakage and every stage's offset cancel at `fout`. 
| Fast path, schematic | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Peaking time, 4 fC (ns) | 41.76 | 46.16 | 46.33 | 38.38 | 38.38 | 32 to 48 |
| Gain at 1 fC (mV/fC) | 70.3 | 58.6 | 69.0 | 81.3 | 75.4 | 40 to 90 |
| ENC, 20 pF (e-) | 1002 | 1058 | 890 | 974 | 1143 | at most 1400 |
| Noise-hit rate at 1.5 fC, estimated from .noise (Hz) | 1.7e-12 | 1.5e-10 | 1.4e-17 | 1.4e-13 | 4.6e-8 | at most 1000 |
| Baseline move, 0 to 50 nA, referred to the input (fC) | 0.036 | 0.066 | 0.038 | 0.022 | 0.050 | at most 0.1 |
| Holder loop phase margin (°) | 89.3 | 90.0 | 89.0 | 88.6 | 90.0 | at least 60 |
| Holder loop time constant (µs) | 6.9 | 10.7 | 6.3 | 4.4 | 8.3 | |
| Bias loop, largest loop gain (dB) | −6.15 | −6.07 | −6.15 | −6.21 | −6.20 | at most −6 |
| Start-up of `fout` to within 5 mV (µs) | 169.1 | 166.9 | 113.8 | 166.6 | 175.4 | at most 300 |

Each figure comes from `signoff sim signoff/bodrin.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --schematic` with BENCH `fast_pulse`, `fast_noise`, `fast_leakage`, `loop_fast` and `startup`, with the discriminator on `fout`. The fast path, discriminator included, took 0.159 mW at tt before its bias was cascoded (`power_split` in `benches/records.toml`, not rerun since), and the channel takes 3.674 mW (`power`). The holder loop is faster than the tens of µs that the plan asks for, because its OTA must slew its hold capacitor within the start-up row (design notes). The bias loop meets its row by only 0.07 dB at ss_hot.

### Discriminator and timing

`discriminator` drives `hit` high while `fout` is above `vth`. A PMOS pair with rppd loads (a gain near 5) takes its inputs anywhere from vbl to the supply, a small PMOS comparator with NMOS diodes and a mirror follows, and two inverters drive the 20 fF of the hit line. A current of about 0.6 µA, which `hit` steers into the preamplifier's side that is ahead, gives about 4.5 mV of hysteresis. The chip sets `vth` to vbl plus 1.5 fC times the fast gain, so the `timing`, `threshold` and `fast_recovery` benches first measure the fast baseline and gain with 1 fC and set `vthstep` in the same way.

| Discriminator and timing, schematic | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Delay at 10 mV beyond the trip point (ns) | 8.15 | 9.06 | 7.99 | 7.51 | 8.69 | |
| Hysteresis (mV) | 4.59 | 4.97 | 3.87 | 4.48 | 5.44 | |
| Discriminator supply current (µA) | 45.8 | 43.4 | 47.8 | 48.6 | 45.1 | |
| Walk, 2 to 15 fC (ns) | 14.36 | 17.01 | 16.52 | 12.19 | 13.05 | at most 25 |
| Jitter at 4 fC, estimated from .noise (ns) | 0.76 | 0.87 | 0.87 | 0.78 | 0.71 | at most 2 |
| Fast recovery after 15 fC (µs) | 0.535 | 0.561 | 0.538 | 0.468 | 0.193 | at most 1 |
| False `hit` edges over 5 µs | 0 | 0 | 0 | 0 | 0 | 0 |

The first three rows come from `signoff sim signoff/bodrin.toml discriminator --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --schematic`, the others from the same command with `timing fast_recovery --samples 0 -j 2`. Over 30 mismatch samples at tt (`--samples 30`) the discriminator's offset has a sigma of 1.29 mV, against 2 mV allowed, and the threshold referred to the input, with `vth` at vbl plus 1.5 fC times each sample's fast gain, has a sigma of 0.084 fC against 0.15 fC allowed (`threshold`, 1.38 to 1.82 fC). Its spread comes mostly from the fast baseline, whose sigma is 5.9 mV.

## Channel model

The Python model (`bodrin/model.py`) writes ENC² as the sum of series white, 1/f and parallel terms, each weighted by the transfer function of the whole chain from the strip current to `out`. Series terms scale with the square of CT, the detector capacitance plus the CSA's input capacitance and Cf, except the strip, cable and interconnect resistors, which see the detector capacitance alone. The gate resistor line of the NMOS input reaches `in` both through Cc and through M6, so it is kept as a spectrum. The shaper's op-amps, resistors and buffers, the bias cell and the Mpz copies are read at `out`.

Every parameter comes from block simulations that the `model` bench makes at the same corner and in the same run, through the corner's model header and the netlist that `signoff` passes (the CSA extracted):

| Deck | What the model takes from it |
|---|---|
| Channel, set up as the noise bench | Operating point, AC transfer from the strip current to `out` and `csaout`, height and peaking time of the 1 fC pulse, and the change of `out` for a step of each offset source |
| CSA and feedback, held at the channel's levels | M1's gm and current, the CSA's input capacitance and transconductance, the noise of every CSA device with its response at `in` and at `out` (an AC current on each inner net), and Mf's current, gm/ID and noise |
| Shaper, bias and Mpz copies, fed from a held `csaout` and `csabuf` | Noise of each device at `out` |
| Channel `.noise`, as the noise bench | The reference ENC, for `enc_error_pct` only |

M1's drain current noise is read back through its response at `d1` and fitted as 4kTγ·gm + Kf/f. The baseline σ sums the sensitivity of `out` to each source times that source's σ. Each σ follows from its devices' sizes and the kit's mismatch coefficients: threshold mismatch of the op-amp and buffer pairs and mirrors (the mirror referred by its gm over the pair's), M1 against its replica M1r for vref − in, Mf against the Mpz copies in weak inversion, and the rppd ratio of the vbl divider.

`make model` runs the bench at the five corners (`signoff sim signoff/bodrin.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1`) and then `python -m bodrin.model report build/signoff/bodrin.sim.model/spec/model`. The report prints ENC against CDET from 5 to 40 pF, the terms at 20 pF, the gain, the peaking time, the baseline σ with each source's sensitivity and share, and the worst corner of each figure. Each corner's run folder holds `model.json` with the same figures. The bench itself prints `enc_error_pct`, `enc_model_e`, `enc_noise_e`, `gain_mv_fc` and `baseline_sigma_mv`, and exits non-zero when a simulation fails or its output can't be read.

| Model, extracted CSA (`make model`) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ENC at 20 pF, model (e-) | 698.9 | 738.3 | 601.1 | 673.5 | 823.5 |
| ENC at 20 pF, `.noise` (e-) | 702.1 | 742.1 | 603.1 | 678.7 | 829.5 |
| `enc_error_pct` (limit 15 %) | 0.46 | 0.51 | 0.33 | 0.77 | 0.72 |
| ENC at 5 / 40 pF, model (e-) | 330 / 1249 | 366 / 1305 | 297 / 1071 | 302 / 1216 | 377 / 1469 |
| Gain, 1 fC (mV/fC) | 33.06 | 29.75 | 30.91 | 37.14 | 35.89 |
| Baseline σ, model (mV) | 3.29 | 3.27 | 3.48 | 3.36 | 3.27 |

The table was made before the gate resistor went to 5.4 MΩ with its start-up switch. On the present extraction, `signoff sim signoff/bodrin.toml model --corner tt` gives 701.6 e- against 704.9 e- from `.noise` (0.46 %), and the other corners have not been rerun.

The CDET sweep was checked once at tt outside the bench, with the strip capacitance of the noise set-up altered to 5 and 40 pF: `.noise` gave 332.7 and 1250.4 e- against the model's 330 and 1249 e-. The worst corners are ff_hot for ENC, ff_cold for the agreement, ss_hot for the gain (farthest from 35 mV/fC) and ss_cold for the baseline σ. The model's gain is the height of the 1 fC pulse of the noise set-up, so it reads lower than the `pulse` bench's 4 fC figure (29.75 against 30.6 mV/fC at ss_hot). The largest baseline sources are integrator2's offset (1.98 mV), integrator1's (1.68 mV) and the Mf to Mpz ratio (1.66 mV at tt). The model's 3.29 mV at tt compares with 4.52 mV from 30 mismatch samples on the extracted netlist and 3.39 mV on the schematic (`baseline`). The vref − in term leaves out the sink fingers that feed M1r, so it gives 0.26 mV of σ(vref − in) against 0.424 mV from `csa_dc`.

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
| `cells/` | One file a block. Leaf cells as xschem schematics: `csa`, `feedback`, `differentiator`, `opamp`, `buffer` (vbl), `refbuffer` (vref), `bias`, `fastshaper`, `fastholder`, `discriminator`. Levels above as SPICE subcircuits: `integrator1`, `integrator2`, `channel`. |
| `benches/` | One ngspice testbench a figure group, the detector model and the noise-contributor ranking. |
| `bodrin/` | The input-transistor budget (EKV fit, shaper weights, simulator runs and the search), the noise model and its bench, the finger merging of extracted netlists, the mismatch statistics and the datasheet writer. |
| `layout/` | The Magic scripts that draw `csa` and `feedback`, and the configuration for Magic's own extraction of them. |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items. |
| `tests/` | Unit tests and their input cases, and the planted faults that the sign-off must catch. |
| `doc/` | The datasheet and its plots (generated by `make datasheet`), the layout pictures (`make layout-png`), the design review table and the design notes. |
