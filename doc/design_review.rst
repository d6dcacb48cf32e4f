Design review
=============

The channel plan was reviewed before any circuit existed, by reading and hand calculation from three sides: ordinary operation, limits and mode changes, and the budgets. A second reading of the plan against the specification added case C1. Each finding below was fixed in the plan or in the circuit, and each is covered by a bench that runs in ``signoff run``. The results are from the schematic netlists at the five corners of ``signoff/bodrin.toml``, simulated with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - The gain chain used 0.54 for the CR-RC² peak over its step, where the true factor is 2/e² = 0.271, and it left out the CSA's closed-loop output resistance in series with Rd. With A1 near 2.7, G2 must be near 5.5, so two op-amp offsets of 1 mV σ would give 7.8 mV of baseline σ.
     - Blocks the gain and function rows
     - A1·G2 ≈ 14 with Ro counted, G2 = 5.5 from matched rppd units, op-amp inputs sized for σ(Vos) ≤ 0.5 mV.
     - ``pulse`` at every corner: 31.3 to 38.4 mV/fC. ``opamp_ac`` with 30 samples: σ(Vos) = 0.43 mV. ``baseline`` with 30 samples: 5.35 mV.
   * - R2
     - With the baseline tracking vref, 15 fC at ff, 1.26 V, 85 °C took the output to 1.15 to 1.19 V, above vdd − 0.15 V.
     - Breaks the swing bound, risks INL at ff
     - integrator2 is a difference amplifier, ``out`` = vbl + G2·(v1 − vref), with a ground-referenced vbl.
     - ``linearity`` at ff_hot: 0.64 %, 15 fC peak at 0.89 V. The crossing ff, 1.14 V, 85 °C is listed below.
   * - R3
     - The delay that does not scale with R and C is 23 to 25 ns, and the rppd and cap_cmim corners move τ by ×0.81 to ×1.21, which alone fills the ±20 % window.
     - Blocks the peaking time at ss_hot
     - τ centred between ss_hot and ff_cold on the simulated delays. The shaper op-amps were made faster (about 300 MHz), which cut their delay from 28 to 11 ns at tt.
     - ``pulse`` at every corner: 74.0 ns (ff_cold) to 106.3 ns (ss_hot).
   * - R4
     - M1 at 0.8 mA with 0.1 mA in the NMOS cascode gave a fold gain of 7 or more, so M1's Cgd added 5 to 8 pF to CT and ENC at 85 °C reached 860 to 930 e-.
     - Blocks ENC at 85 °C, spoils pole-zero cancellation
     - A PMOS cascode on M1 at its full current, and ``make budget`` counts Cgd·(1 + fold gain) in CT.
     - ``make budget``: CT = 26.4 pF. ``csa_dc`` at tt: CT = 25.5 pF simulated. ``noise``: 860 e- at ss_hot, 976 e- at ff_hot (not met, see the pending list).
   * - R5
     - The fold sink at ss and cold adds 190 to 250 e-, and a sink gate fed from the 10 µA diode through a 90:1 mirror multiplies the reference noise by 90.
     - Erodes ENC margin
     - Sink degenerated with rppd, CSA current-source and cascode gates filtered below 10 kHz.
     - ``noise`` prints its five largest contributors. At tt: M1 541 e-, strip 362 e-, interconnect 216 e-, cable 199 e-, sink degeneration 181 e-.
   * - R6
     - The CR-RC² weights 0.85 and 0.64 hold for the filter's own peaking time, not for the 90 ns measured with the CSA pole and the pulse.
     - Erodes ENC margin
     - ``make budget`` computes the weights from the whole chain's transfer function.
     - The unit test of white series noise through an ideal CR-RC² returns 0.853. The budget's weights at 90 ns are Aw = 0.971 and Ai = 0.536.
   * - R7
     - From 0 V the input charges through Mf reversed and the 1.5 MΩ resistor for 70 to 105 µs, so a short transient reads a railed baseline, and 30 long samples would take hours.
     - Wrong baseline figure, CI time
     - ``baseline`` and ``power`` start at the operating point and print their drift. Power-up has its own bench.
     - ``baseline`` and ``power``: drift below 1 µV and 1 µW at every corner. ``startup``: 202 to 280 µs.
   * - R8
     - vref error moves the bias-resistor current, which reaches ``out`` about 3.3 times amplified, and Mf to Mpz mismatch reaches it through N·If·Rf1·G2.
     - Erodes the baseline budget
     - M1's replica draws its current from fingers of the fold sink itself, and Mf and each Mpz copy have W·L = 10 µm².
     - ``csa_dc`` with 30 samples: σ(vref − in) = 0.42 mV. ``baseline``: 5.35 mV.
   * - C1
     - integrator2 loaded vref and vbl, which the bias block makes as high-impedance nodes. The baseline would follow vref, and a 15 fC pulse would drive about 8 µA into the vref replica and move integrator1's reference by about 8 mV.
     - Breaks the baseline rule of R2, adds an uncovered loop
     - integrator2 drives its vref and vbl connections from unity-gain buffers. The buffered vref also feeds integrator1, so that buffer's offset cancels in ``out``, through a 320 kHz filter that keeps the signal current off integrator1's input.
     - ``recovery``: vref moves by at most 0.04 mV during 15 fC, against the project's own limit of 1 mV. ``loop_int`` shows both buffer loops at 74° or more.

Runs outside the sign-off
-------------------------

The channel benches ran once at the crossing corners of ``benches/crossings.toml`` (``make crossings``). The table gives the figures that decide the rows. Every figure not shown is within its limit, and the failures are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (mV/fC)
     - Peaking (ns)
     - ENC (e-)
     - INL (%)
     - Weakest loop (°)
   * - ff, 1.14 V, 85 °C, bcs
     - 30.7
     - 88.0
     - **978**
     - 1.21
     - 60.5 (integrator2)
   * - ss, 1.14 V, 85 °C, bcs
     - 35.9
     - 81.2
     - **995**
     - 0.59
     - 61.1 (integrator2)
   * - ss, 1.14 V, −20 °C, bcs
     - 38.2
     - 74.2
     - 793
     - 0.75
     - 65.9 (integrator2)
   * - ff, 1.26 V, −20 °C, wcs
     - 32.9
     - 97.9
     - 697
     - 0.28
     - 67.4 (integrator1)
   * - ff, 1.26 V, 85 °C, wcs
     - **27.3**
     - **112.3**
     - 856
     - 0.74
     - 77.7 (integrator2)

At ff, 1.14 V, 85 °C (case R2 and C1) the 15 fC pulse peaks at 0.78 V, well below vdd − 0.15 V, and vref moves by 0.03 mV during it. ff with wcs passives at 85 °C is late and low because the CSA loop crosses over at only 15 MHz there while the wcs rppd and cap_cmim lengthen τ by ×1.21.
