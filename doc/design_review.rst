Design review
=============

The channel plan was reviewed before any circuit existed, by reading and hand calculation from three sides: ordinary operation, limits and mode changes, and the budgets. A second reading of the plan against the specification added case C1. Each finding below was fixed in the plan or in the circuit and is covered by a bench that runs in ``signoff run``, except D9 and D10, which concern the build and the benches, and D11 and D12, which are recorded outside the sign-off and not repaired yet. A third reading, of the landed channel in simulation, added cases D1 to D12. The results are from ``signoff sim signoff/bodrin.toml BENCH --corner CORNER`` at the five corners, with ``csa`` and ``feedback`` extracted from their layouts (``make layout extract``) and every other block on its schematic. Where a figure comes from the schematic alone, it says so. ``loop_int`` and ``recovery`` were run on the final netlists. ``noise``, ``startup`` and ``csa_dc`` were run before the last change, a new compensation of the vref buffer (design notes), and the other benches also before the NMOS input's gate resistor was shortened from 3.6 to 2.7 MΩ, a change that moves the signal only below 10 kHz. They were not rerun for this table. The datasheet gives every row again from one later ``signoff run`` on the final netlists.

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
     - ``pulse`` at every corner: 30.6 to 39.2 mV/fC. ``opamp_ac`` with 30 samples: σ(Vos) = 0.35 mV. ``baseline`` with 30 samples: 4.52 mV.
   * - R2
     - With the baseline tracking vref, 15 fC at ff, 1.26 V, 85 °C took the output to 1.15 to 1.19 V, above vdd − 0.15 V.
     - Breaks the swing bound, risks INL at ff
     - integrator2 is a difference amplifier, ``out`` = vbl + G2·(v1 − vref), with a ground-referenced vbl.
     - ``linearity``: 0.85 to 1.19 % over the corners. The crossing ff, 1.14 V, 85 °C is listed below.
   * - R3
     - The delay that does not scale with R and C is 23 to 25 ns, and the rppd and cap_cmim corners move τ by ×0.81 to ×1.21, which alone fills the ±20 % window.
     - Blocks the peaking time at ss_hot
     - τ centred between ss_hot and ff_cold on the simulated delays. The shaper op-amps were made faster (about 300 MHz), which cut their delay from 28 to 11 ns at tt.
     - ``pulse``, 4 fC in 0.5 ns timed from its start: 72.7 ns (ff_cold) to 107.4 ns (ss_hot). A 10 ns charge had hidden 69.3 ns at ff_cold, so the shaper was re-centred (design notes).
   * - R4
     - M1 at 0.8 mA with 0.1 mA in the NMOS cascode gave a fold gain of 7 or more, so M1's Cgd added 5 to 8 pF to CT and ENC at 85 °C reached 860 to 930 e-.
     - Blocks ENC at 85 °C, spoils pole-zero cancellation
     - A PMOS cascode on M1 at its full current, and ``make budget`` counts Cgd·(1 + fold gain) in CT.
     - ``csa_dc``: CT = 29.0 to 29.8 pF with the NMOS input. ``noise``: 603 to 830 e- over the corners (see D1).
   * - R5
     - The fold sink at ss and cold adds 190 to 250 e-, and a sink gate fed from the 10 µA diode through a 90:1 mirror multiplies the reference noise by 90.
     - Erodes ENC margin
     - Sink degenerated with rppd, CSA current-source and cascode gates filtered below 10 kHz.
     - ``noise`` prints its five largest contributors. At tt: strip 372 e-, M1 340 e-, interconnect 223 e-, cable 205 e-, NMOS input 169 e-.
   * - R6
     - The CR-RC² weights 0.85 and 0.64 hold for the filter's own peaking time, not for the 90 ns measured with the CSA pole and the pulse.
     - Erodes ENC margin
     - ``make budget`` computes the weights from the whole chain's transfer function.
     - The unit tests of white series noise through an ideal CR-RC² (budget and model) return 0.853. The budget's weights at 90 ns are Aw = 0.971 and Ai = 0.536. The ``model`` bench, with weights from the channel's own transfer function, agrees with ``.noise`` within 0.33 to 0.77 % over the corners (``model_agreement``, ``signoff run signoff/bodrin.toml``).
   * - R7
     - From 0 V the input charges through Mf reversed and the 1.5 MΩ resistor for 70 to 105 µs, so a short transient reads a railed baseline, and 30 long samples would take hours.
     - Wrong baseline figure, CI time
     - ``baseline`` and ``power`` start at the operating point and print their drift. Power-up has its own bench.
     - ``baseline`` and ``power``: drift below 3 µV and 1 µW at every corner. ``startup``: 159 to 265 µs.
   * - R8
     - vref error moves the bias-resistor current, which reaches ``out`` about 3.3 times amplified, and Mf to Mpz mismatch reaches it through N·If·Rf1·G2.
     - Erodes the baseline budget
     - M1's replica draws its current from fingers of the fold sink itself, and Mf and each Mpz copy have W·L = 10 µm².
     - ``csa_dc`` with 30 samples: σ(vref − in) = 0.41 mV. ``baseline``: 4.52 mV.
   * - C1
     - integrator2 loaded vref and vbl, which the bias block makes as high-impedance nodes. The baseline would follow vref, and a 15 fC pulse would drive about 8 µA into the vref replica and move integrator1's reference by about 8 mV.
     - Breaks the baseline rule of R2, adds an uncovered loop
     - integrator2 drives its vref and vbl connections from unity-gain buffers. The buffered vref also feeds integrator1, so that buffer's offset cancels in ``out``, through a 320 kHz filter that keeps the signal current off integrator1's input.
     - ``recovery``: the buffered vref moves by 0.40 to 0.78 mV during 15 fC, against the project's own limit of 1 mV. ``loop_int`` shows both buffer loops at 67.4° or more.
   * - D1
     - ENC was 976 e- at ff_hot on the landed schematic. The fold sink, degenerated by only 64 mV, had a noise conductance near gm1, and the shaper, bias and feedback added about 300 e- more.
     - Blocks the ENC row
     - Attempt 3 (design notes): an AC-coupled NMOS input beside M1 adds gm without raising the sink current, and the CSA output is buffered from the differentiator. The NMOS gate resistor is eleven rhigh segments, because 7 mm of rppd acted as a distributed line and added 130 e- at tt.
     - ``noise``: 702.2 e- at tt, 829.6 e- at ff_hot, 742.2, 678.7 and 603.1 e- at ss_hot, ff_cold and ss_cold. The schematic gives 701.7 e- at tt and 827.4 e- at ff_hot. The stretch row of 700 e- at tt is missed by 2.2 e-.
   * - D2
     - The CSA loop gain at 5 MHz was 7.3 dB at tt and 4.2 dB at ff_hot, because the differentiator's Rd loaded the cascode output, so the charge on Cf at the peak depended on gm1 and on the strip capacitance.
     - Moves gain and peaking time at the crossings
     - A PMOS follower drives Cpz and Rd, and the own row ``csa_loop_gain_5mhz`` holds 16 dB or more.
     - ``loop_csa``: 16.7 dB (ff_hot) to 19.7 dB (ss_cold), phase margin 78.5 to 81.8°.
   * - D3
     - M1 had 141 mV of drain-source voltage at ff_hot against a saturation voltage of 152 mV, from a fixed 0.18 V replica.
     - Erodes ENC and open-loop gain
     - M1's cascode gate comes from a replica of M1 over a replica of M2, so M1's drain sits about 40 mV below its gate and its room follows its own gate-source voltage.
     - ``csa_op`` (schematic, see the pending list): the smallest margin of the signal path is 24.2 mV (XMf at ss_hot), and M1 is not the smallest at any corner.
   * - D4
     - At ss_cold the NMOS cascode had 3.9 mV of room for a 15 fC step.
     - Breaks the output swing at ss and cold
     - The fold sink is wider and degenerated by 40 mV, and ``cascode_room`` holds 30 mV or more.
     - ``csa_op`` (schematic): 30.6 mV at ss_hot to 187.9 mV at ff_cold. The margin at ss_hot is 0.6 mV.
   * - D5
     - After 15 fC, ``out`` stayed near 0.96 % of its peak from 0.5 to 1 µs at ff_hot.
     - Erodes the recovery row
     - The cause was the reference path, not the pole-zero cancellation: the former vref buffer moved 11.6 mV and integrator1's filtered reference integrated it (design notes). The ``refbuffer`` cell and 10 kΩ divider units remove it. ``recovery`` prints ``tail_pct``, and ``recovery_mismatch`` holds 30 samples at tt.
     - ``recovery``: 0.26 to 0.39 µs over the corners. ``tail_pct`` 0.21 to 0.97 %, which is the shaper's own undershoot, with 0.02 % of the peak left after 1 µs. 30 samples at tt: 0.24 to 0.39 µs.
   * - D6
     - vref was 1.01 V at ff_hot, above the op-amps' input range, and the benches took other levels than the channel's.
     - Loses phase margin and the vref buffer at ff and hot
     - The op-amps and the vref buffer have level-shifted mirrors, every bench takes vref from the bias cell, and the disturbance is read on the buffered node. ``shaper_saturation`` holds 20 mV or more.
     - ``shaper_dc``: 28.1 mV (ff_hot) to 111 mV. ``loop_int`` at the channel's vref: integrator2 72.9° or more.
   * - D7
     - With the CSA loop closed, booster B1 had 58.6° at ff_hot and B2 61.4 to 66.7°, with no row.
     - Ringing in the CSA at ff and hot
     - Own rows ``pm_booster1`` and ``pm_booster2`` of 60° or more. B2's capacitor is 0.48 pF, because the extracted wiring took B2 to 60.9° at ff_cold.
     - ``loop_csa``: B1 63.9° (ff_cold) to 68.0°, B2 65.5° (ff_cold) to 69.7°.
   * - D8
     - At rest, M4, the Mpz copies, M1r, M2r and the reference cascode were out of saturation at ff_hot, and the vbl buffer's pair at ss_cold.
     - Copies run several % off, gain spreads
     - ``csa_op`` and ``bias_dc`` print the smallest Vds − Vdsat with its device, held by ``csa_saturation`` and ``bias_saturation`` at 20 mV or more.
     - ``csa_op`` (schematic): 24.2 mV or more. ``bias_dc``: 24.8 mV (XMncascp at ss_cold) or more.
   * - D9
     - ``make check`` failed on a fresh clone, because only the CI script made a Python environment.
     - CI only
     - The Makefile makes ``build/venv`` from ``requirements.txt``, and the CI script calls ``make check``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - D10
     - The channel benches repeated their set-up, and ``loop_csa`` wrote the detector inline, which returned the leakage to the strip.
     - Maintenance, one wrong bench
     - ``benches/channel_bench.spice`` holds the shared set-up, and ``loop_csa`` uses ``benches/detector.spice``.
     - Every channel bench includes it. ``loop_csa`` converges at every corner.
   * - D11
     - The baseline follows the detector leakage, because the Mpz copies' current flows through Rd and Rf1.
     - Recorded, not gated
     - To be repaired later. ``make records`` runs ``leakage`` at tt and ff_hot.
     - ``leakage`` (``make records``): baseline 255.6, 273.0 and 427.4 mV at 0, 5 and 50 nA at tt (3.4 mV per nA), 278.1, 293.7 and 434.0 mV at ff_hot. The gain rises with the leakage, 32.9, 34.3 and 39.2 mV/fC at tt, because Mf's resistance falls, and INL stays within 1.8 %.
   * - D12
     - Supply noise becomes charge, because the loop holds M1's gate-source voltage while the strip returns to ground.
     - Recorded, not gated
     - To be repaired later. ``make records`` runs ``supply`` at tt and ff_hot.
     - ``supply`` (``make records``): a 0.1 mV supply step moves ``out`` by 40.5 mV at tt (405 mV per mV, 12.3 fC per mV) and 42.4 mV at ff_hot (11.8 fC per mV). White supply noise from 1 kHz to 1 GHz gives 2.77·10⁵ e- per µV/√Hz at tt and 2.89·10⁵ at ff_hot.

Review of the fast-path plan
----------------------------

The fast-path section of the plan was reviewed by reading and hand calculation, with the landed channel's sign-off figures as its numbers. The results below are from one ``signoff run signoff/bodrin.toml`` of the final netlists, with ``csa`` and ``feedback`` (four fast copies included) extracted from their layouts and every other block on its schematic. The fast path's rows at the crossing corners are in the table of runs outside the sign-off below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - F1
     - A threshold of 0.5 fC is 3.1 σ of a 1000 e- fast ENC, so noise alone would fire near 0.1 to 1 MHz.
     - The trigger is lost
     - Threshold 1.5 fC above the fast baseline, and a noise-hit row estimated from .noise.
     - ``fast_noise``: ENC 885 to 1176 e-, Rice's rate at 1.5 fC at most 3.0e-7 Hz (ff_hot). ``timing`` at 1.5 fC: walk 12.2 to 17.1 ns, jitter at most 0.87 ns. ``fast_recovery``: no ``hit`` edge in 5 µs without charge at any corner. ``threshold``: 0.058 fC σ over 30 samples at tt.
   * - F2
     - Cdf blocks DC, so the copies' current in Rdf and every stage's offset reach ``fout`` multiplied by the chain.
     - Breaks the no-hit and spread rows
     - ``fastholder`` integrates ``fout`` against vbl and feeds ``df`` the copies' current through ``Minj``.
     - ``fast_leakage``: 0.018 to 0.074 fC (ss_hot) from 0 to 50 nA. ``loop_fast``: holder margin 87.6 to 90.4°. ``threshold``: 0.058 fC σ over 30 samples at tt.
   * - F3
     - A follower and ten copies on the CSA output would cost 0.8 to 1.2 dB of the 16.7 dB loop gain at 5 MHz.
     - Breaks a met row in CI
     - The fast path taps the slow follower's output ``csabuf``, and four copies sit on the CSA output.
     - ``loop_csa`` on the extracted CSA and feedback: 16.21 dB at 5 MHz at ff_hot, phase margin 79.5° or more. ``pulse``: 107.5 ns at ss_hot. ``noise``: 828.5 e- at ff_hot.
   * - F4
     - The gain budget started from 10 mV/fC, but the CSA gives 8.6 mV/fC at ss.
     - Breaks the fast gain row at ss
     - The chain is sized at ss, and each stage's gm·R follows a ratio of rppd resistors.
     - ``fast_pulse``: 51.6 mV/fC at ss_hot and ss_cold, 109.4 at ff_cold.

Runs outside the sign-off
-------------------------

The channel benches ran once at the crossing corners of ``benches/crossings.toml`` (``make crossings``), on the extracted CSA and feedback. The table gives the figures that decide the rows. ``loop_int`` and ``recovery`` were run after the vref buffer's compensation change, the others before it. Every figure not shown is within its limit, and the misses are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (mV/fC)
     - Peaking (ns)
     - ENC (e-)
     - INL (%)
     - CSA loop gain at 5 MHz (dB)
     - Weakest loop (°)
   * - ff, 1.14 V, 85 °C, bcs
     - 37.3
     - 82.2
     - 837.7
     - 0.92
     - **15.9**
     - 66.7 (vref buffer)
   * - ss, 1.14 V, 85 °C, bcs
     - 37.0
     - 82.1
     - 846.0
     - 1.53
     - **15.8**
     - 66.3 (vref buffer)
   * - ss, 1.14 V, −20 °C, bcs
     - 38.9
     - 74.9
     - 689.0
     - 1.16
     - 18.1
     - 66.4 (B2)
   * - ff, 1.26 V, −20 °C, wcs
     - 32.5
     - 97.5
     - 581.5
     - 0.82
     - 20.6
     - 63.5 (B1)
   * - ff, 1.26 V, 85 °C, wcs
     - 31.0
     - 105.3
     - 728.0
     - 0.77
     - 18.2
     - 64.4 (B1)

The table above is from the runs before the fast path. With the fast path, its four copies on the CSA output and the start-up switch, ``make crossings`` on the extracted CSA and feedback gives 15.4 dB at 5 MHz at both hot crossings with bcs passives, and every fast-path row is met at all five crossings: fast gain 48.8 to 113.0 mV/fC, fast peaking time 36.7 to 44.1 ns, fast ENC 830 to 1241 e-, walk 13.6 to 15.8 ns, jitter at most 0.85 ns, fast recovery at most 0.63 µs with no false edge, and holder margin 86.4° or more (the datasheet's crossing table). The CSA loop gain at 5 MHz falls just below the own row of 16 dB at the two hot crossings with bcs passives, where the low supply and the short shaper time constants meet, while gain and peaking time stay well inside their rows there. The vref disturbance of a 15 fC pulse reaches 0.95 mV at ss, 1.14 V, 85 °C with bcs passives (limit 1 mV). Before the vref buffer's compensation was changed, that buffer's loop had only 45.2° at ff, −20 °C with wcs passives.
