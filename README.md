# Bodrin

Bodrin is one channel of a multi-channel silicon-strip readout chip in IHP SG13G2, delivered as hard IP. A charge-sensitive amplifier (CSA) with a PMOS input and an AC-coupled NMOS input beside it integrates the holes collected on a DC-coupled 20 pF strip, and a pole-zero-cancelled CR-RC² shaper turns its falling step into a pulse that rises from a ground-referenced baseline and peaks about 90 ns after the charge arrives. Beside it, a CR-RC³ fast path shapes the same CSA output with about 40 ns of peaking time, holds its own baseline at vbl and drives a discriminator, whose output `hit` rises when the fast pulse crosses the threshold `vth` that the chip sets. The channel runs from one 1.2 V supply (1.14 to 1.26 V), is biased from one 10 µA reference current, and has no trim.

The input transistor is sized analytically. The EKV transconductance interpolation and the moderate-inversion noise factor are fitted to simulations of the kit's sg13_lv_pmos, and the series white, 1/f and parallel noise terms are summed with weights computed from the shaper's own transfer function (`make budget CDET=20p TPEAK=90n`).

```
 strip ─ 42 + 12.7 + 15 Ω ─ in ─┬─[csa]── csaout ─ follower ─ csabuf ─┬─ Rb ─┬─ Cpz ──┬── d ── Rd ── sum ─[integrator1]─ v1 ─[integrator2]─ out
 20 pF, 1.5 MΩ to vref,         │   ▲                                  │   MOS cap       │                 inverting, Rf1 ∥ Cf1     vbl + G2·(v1 − vref)
 5 nA leakage                   └─[feedback: Mf ∥ Cf]                  │                 │                                          buffered vref and vbl
                                     ├── 10 copies of Mf ──────────────┼─────────────────┘
                                     └── 4 copies of Mf ──┐            └─ Cdf ─┬─ df ─ Rdf ─ fref ─[three gm–R–C stages]─ fout ─┬─[discriminator]─ hit
                                                          └────────────────────┘       ▲                                        │        vth ─┘
                                                                                       └──────────[fastholder, against vbl]─────┘
 ibias ─[bias]─ CSA biases, vgf, vref, vbl, nbias ─► every block
```

## Results

Every row of the specification, and the project's own rows for the fast path, from one `signoff run signoff/bodrin.toml` (run on the netlists of this revision), with the CSA core and its feedback extracted from their layout and every other block on its schematic. The worst figure over the five corners (tt; ss at 1.14 V with wcs passives at 85 and −20 °C; ff at 1.26 V with bcs passives at −20 and 85 °C) is given with its corner, and for a window both ends.

| Row | Limit | Worst over the corners |
|---|---|---|
| ENC, 20 pF, 90 ns | at most 900 e- | 811.9 e- (ff_hot) |
| ENC at tt, stretch row | at most 700 e- | 690.5 e- (tt) |
| Peaking time, 4 fC in at most 1 ns, from its start | 72 to 108 ns | 72.7 (ff_cold) to 107.4 ns (ss_hot) |
| Gain, 4 fC | 29.75 to 40.25 mV/fC | 30.50 (ss_hot) to 38.95 mV/fC (ff_cold) |
| Integral nonlinearity, 0 to 15 fC | at most 2 % | 1.00 % (ss_hot) |
| Baseline sigma, 30 samples at tt | at most 8 mV | 3.13 mV |
| Return to 1 % after 15 fC | at most 3 µs | 0.32 µs (ss_hot) |
| Power at tt, fast path included | at most 4 mW | 3.683 mW |
| Phase margin: CSA, integrator1, integrator2 | at least 60° | 79.5° (ss_hot), 74.8° (ff_hot), 72.7° (ff_cold) |
| CSA loop gain at 5 MHz (own row) | at least 16 dB | 16.21 dB (ff_hot) |
| Start-up of `out` and `fout` (own rows) | at most 300 µs | 199.4 µs (ss_cold), 208.6 µs (ss_hot) |
| Model against `.noise` | at most 15 % | 0.75 % (ff_hot) |
| Fast peaking time, 4 fC (own row) | 32 to 48 ns | 35.8 (ff_hot) to 45.5 ns (ss_cold) |
| Fast gain, 1 fC (own row) | at least 40 mV/fC | 51.7 mV/fC (ss_cold) |
| Fast ENC (own row) | at most 1400 e- | 1178 e- (ff_hot) |
| Time walk, 2 to 15 fC (own row) | at most 25 ns | 17.0 ns (ss_hot) |
| Jitter at 4 fC, estimate (own row) | at most 2 ns | 0.87 ns (ss_hot) |
| Threshold sigma, 30 samples at tt (own row) | at most 0.15 fC | 0.058 fC |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the supply and bias, the power by block, the specification table at the five corners, the fast path's figures, the main curves, the noise model's tables and the records outside the specification, each from the run that it names. `make datasheet` writes it. The CSA core and its feedback are drawn (`make layout`), pass DRC and LVS in `signoff run signoff/csa.toml`, and are simulated from their extracted netlists (`make extract`) with every other block on its schematic. `csa` holds 71 devices in 161 × 276 µm, and `feedback` holds 16 (Mf, Cf, ten slow and four fast pole-zero copies) in 55.4 × 12.3 µm.

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons and figures in `signoff/pending`. The design review table, `doc/design_review.rst`, lists each finding of the plan's reviews with the run that covers it, and `doc/design_notes.rst` records each design failure with its cause and fix.

## Fast path

The fast path taps the CSA's buffered output `csabuf`, whose load is outside the CSA loop. Cdf (four units of Cf) and Rdf form the CR into `df`, and four copies of Mf in `feedback` cancel the CSA's pole there as in the slow path. Three differential stages follow, each a weak-inversion NMOS pair with rppd loads and a capacitor for one 10 ns pole, biased by a beta multiplier referenced to an rppd. The third stage drives `fout`, which rises from a baseline near vbl. The first pair reads `df` against `fref`, the far end of Rdf, which follows vref through a 200 kΩ filter, so the charge that each pulse drives through Rdf stays common mode and off vref. The baseline holder `fastholder` compares `fout` with vbl in a slow OTA, holds the result on a cap_cmim, and feeds `df` through a PMOS the current that the Mf copies take from it, so leakage and every stage's offset cancel at `fout`.

`discriminator` drives `hit` high while `fout` is above `vth`. A PMOS pair with rppd loads (a gain near 5) takes its inputs anywhere from vbl to the supply, a small PMOS comparator with NMOS diodes and a mirror follows, and two inverters drive the 20 fF of the hit line. A current of about 0.6 µA, which `hit` steers into the preamplifier's side that is ahead, gives about 4.5 mV of hysteresis. You set `vth` to vbl plus the threshold charge times the fast gain Gf, and the `timing`, `threshold` and `fast_recovery` benches do the same for 1.5 fC, with Gf measured with 1 fC in the same run.

| Fast path (sign-off run) | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Baseline at `fout` (V) | 0.254 | 0.244 | 0.240 | 0.264 | 0.268 | |
| Gain Gf at 1 fC (mV/fC) | 76.0 | 51.8 | 51.7 | 109.7 | 82.7 | at least 40 |
| Peaking time, 4 fC (ns) | 40.0 | 45.2 | 45.5 | 35.9 | 35.8 | 32 to 48 |
| ENC, 20 pF (e-) | 1001 | 1071 | 886 | 959 | 1178 | at most 1400 |
| Noise-hit rate at 1.5 fC, estimate (Hz) | 1.6e-12 | 3.8e-10 | 7.9e-18 | 3.5e-14 | 3.4e-7 | at most 1000 |
| Walk, 2 to 15 fC (ns) | 14.4 | 17.0 | 16.5 | 12.2 | 13.1 | at most 25 |
| Jitter at 4 fC, estimate (ns) | 0.76 | 0.87 | 0.87 | 0.78 | 0.71 | at most 2 |
| Recovery after 15 fC (µs) | 0.54 | 0.58 | 0.54 | 0.48 | 0.21 | at most 1 |
| False `hit` edges in 5 µs | 0 | 0 | 0 | 0 | 0 | 0 |
| Baseline move, 0 to 50 nA (fC) | 0.034 | 0.074 | 0.050 | 0.018 | 0.058 | at most 0.1 |
| Holder loop phase margin (°) | 89.0 | 90.3 | 89.7 | 87.6 | 90.4 | at least 60 |
| Holder loop time constant (µs) | 6.0 | 11.9 | 8.3 | 3.0 | 9.2 | |
| Bias loop, largest loop gain (dB) | −8.8 | −8.7 | −8.6 | −9.0 | −9.1 | at most −6 |
| Start-up of `fout` (µs) | 190 | 209 | 201 | 169 | 177 | at most 300 |

The figures are from the same `signoff run signoff/bodrin.toml`. The noise-hit rate and the jitter are estimates from `.noise` at `fout`, because ngspice's transient analysis is noiseless. The holder loop settles in a few µs rather than tens, because its OTA must slew its hold capacitor within the start-up row (design notes), and the constant-gm bias loop's largest gain stays near −9 dB, so that loop never reaches unity gain. Gf spreads by a factor of about 2 over the corners, so `vth` must be set from the Gf of the corner of operation. A cascoded bias that held it within ±17 % was withdrawn because the channel's operating point then converged only through ngspice's transient fallback at some corners (design notes). The discriminator alone, in its own bench (`signoff sim signoff/bodrin.toml discriminator --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic`), trips 7.5 to 9.1 ns after 10 mV of overdrive, has 3.9 to 5.4 mV of hysteresis and takes 43 to 49 µA, and its offset has a sigma of 1.29 mV over 30 mismatch samples at tt.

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

| Model, extracted CSA (`signoff run signoff/bodrin.toml`) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ENC at 20 pF, model (e-) | 687.2 | 722.0 | 591.3 | 667.7 | 805.8 |
| ENC at 20 pF, `.noise` (e-) | 690.5 | 725.8 | 591.5 | 671.5 | 811.9 |
| `enc_error_pct` (limit 15 %) | 0.47 | 0.52 | 0.03 | 0.56 | 0.75 |
| ENC at 5 / 40 pF, model (e-) | 328 / 1225 | 364 / 1271 | 297 / 1049 | 302 / 1205 | 372 / 1437 |
| Gain, 1 fC (mV/fC) | 33.12 | 29.78 | 30.94 | 37.40 | 36.04 |
| Baseline σ, model (mV) | 3.36 | 3.34 | 3.57 | 3.46 | 3.39 |

The model's figures above are from the `model` bench of the sign-off run of this revision, with the 5.4 MΩ gate resistor, its start-up switch and the fast path in the channel. The sentences below on the CDET sweep and the baseline sources were written for the earlier netlist (2.7 MΩ, no fast path) and were not rerun.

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
| `make crossings` | Runs the channel benches once at the crossing corners of `benches/crossings.toml` (ff at 1.14 V with bcs passives at 85 and −20 °C, and each process corner with the opposite passive corner), outside the sign-off. |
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
