Design notes
============

Each entry records a design failure met while building the channel: what failed, its cause and its fix. Figures are from the schematic netlists, run with ``signoff sim`` at the corner named.

Input transistor budget
-----------------------

gm/ID fit with G(If) as printed
  The interpolation read as 1/(sqrt(If + 0.5·sqrt(If)) + 1) fitted the sg13_lv_pmos sweeps only with a slope factor n below 1 and still missed gm/ID by 4 to 6 %. With the 1 outside the root, gm/ID keeps rising deep into weak inversion, which the kit does not do. The fit now reads the 1 under the root, 1/sqrt(If + 0.5·sqrt(If) + 1), and meets every length within 1.8 % with n between 1.13 and 1.35. The budget table prints the other form's error beside it on every run.

gm/ID fit at L = 1 µm
  Over 0.03 to 10 A/m the 1 µm fit missed by 10 %, because strong inversion lies beyond the interpolation. The fit window is 0.03 to 3 A/m, and the search stays inside it (M1 sits near 0.3 A/m).

White noise read at one frequency
  Reading the drain-current noise at one high frequency gave white levels up to ten times too high at L = 1 µm, because the 1/f corner reaches about 100 MHz and the spectrum rises as f² near 1 GHz. Each spectrum is now fitted as white plus 1/f^α plus f² terms.

The kit's ngspice start-up file
  The kit's ``.spiceinit`` names its OSDI models through ``$PDK``, which on this machine names another kit. Each budget run folder gets its own start-up file with full paths.

Integrated noise plot
  ``wrdata`` after ``noise`` found no spectrum, because ngspice leaves the integrated-noise plot current. The deck selects the spectrum plot before writing it.

Negative values on the command line
  ``--cdet -20p`` was reported as a missing argument, because argparse takes ``-20p`` for an option. Each numeric value is joined to its option before parsing, so a negative value reaches the range check and is refused there.

CSA and bias
------------

NMOS current copies 10 to 15 % high
  sg13_lv_nmos moves its current by 13 % from 0.3 to 0.6 V of drain voltage at L = 2 µm (5.5 % at 8 µm). Every 10 µA NMOS copy in the bias cell is cascoded, with its gate at ``ncasc``, which brings the copies within 1 to 4 %.

Open-loop gain of 460 at 1 kHz
  The NMOS cascode M3 at L = 0.13 µm had gm/gds near 10, the load device was in triode, and M1 had only 0.11 V across it. M3 became 600/1 µm, the load got 0.2 V, and M1's drain-source voltage was raised to 0.18 V, which brought the gain to about 1100.

Output resistance falling with frequency
  The CSA's output resistance fell from 42 to 29 kΩ between 1 and 100 kHz, because the drain overlap of the large sink (0.65 pF) and of the cascodes moved their decoupled gates. The sink filter capacitor was raised to 40 pF and the cascode gate capacitors to 10 pF.

Sink current 1.73 mA instead of 1.55 mA
  The sink replica used another finger width than the sink. The replica is now exactly one 10 µm finger of the sink.

Fold node in triode at ss and cold
  After ``vref`` was retuned the fold node fell to 0.14 V at ss, 1.14 V, −20 °C, because one chain current sets both the M1 replica's current density and the level-shift drops. The level-shift resistors were resized to the measured 40 µA chain current.

CSA loop gain of 4
  The first CSA had an open-loop gain of about 1100, because the 1.5 mA fold sink has gds/I near 0.5 /V at its 0.3 V of drain voltage and the NMOS cascode had gm·ro near 21. With CT ≈ 26 pF and Cf = 100 fF the feedback factor is 1/260, so the loop gain was about 4, only 80 % of the charge reached Cf, and the loop crossed over at 1.4 to 7.5 MHz. The NMOS cascode M3 is now boosted by a PMOS-pair amplifier (B1) that holds the fold node at ``vfold``, and the load cascode by a second booster (B2) behind NMOS level shifters. The open-loop gain is 83 to 91 dB over the five corners and the loop gain at 10 kHz 56 to 61 dB (``loop_csa``). A single-NMOS regulated cascode was not used, because it would lift the fold node to a gate-source voltage, which the ss and cold corner cannot afford.

Operating point latched with the output at vdd
  After M1 took the budget's size, its replica in the bias cell still had the old width, so M1 at ``in`` ≈ ``vref`` could supply the whole sink in triode. The replica M1r is now scaled with M1.

Loop crossover at 8 MHz with the boosters
  A boosted cascode at ``out`` looks like its direct capacitance plus 1/(R·ω) of the booster, which with M3 at 400/0.5 µm and M4c at 300 µm came to 1.15 pF. M3 is now 120/0.4 µm, M4c 150 µm, and B1's tail 135 µA.

Load in triode at ff and hot
  The budget's M1 raises ``in`` and ``out`` to about 1.0 and 0.86 V at ff, 85 °C, leaving 0.40 V for the load resistor, the load and its cascode. The load current went from 0.3 to 0.2 mA, the load device was widened, and its resistor takes 70 mV.

vref − in down to 2.9 mV
  The sink replica's drain sits at ``outr``, so channel-length modulation gave it about 10 % more current than the sink. M1r now takes its current from six fingers of the fold sink on the same filtered ``vsink`` gate, so an error in the sink gate is shared with M1.

vref − in spread of 0.945 mV
  M1's current spread by 2.2 % because the sink and load currents passed through small 10/2 µm mirrors. With M1r fed from fingers of the sink itself, σ(vref − in) is 0.424 mV over 30 samples at tt (``csa_dc``), against the 0.6 mV of design-review finding R8.

ENC of 956 e- with an unfiltered cascode gate
  ``vcascp`` was only decoupled, and the noise of M2's gate reaches the fold node through M1's output conductance (M1 is 0.13 µm long). The mirror and its reference device each added about 340 e-. A 1 MΩ and 20 pF filter on ``vcascp`` brought the channel to 773 e- at tt.

Booster loops with 36 to 45° of margin
  The fold and mirror poles sat near 300 MHz with B1 crossing at 140 MHz. Cc3 (about 1 pF) and Cc4 (about 0.2 pF) bring both booster loops to 56 to 67°.

B1 noise of 207 e- at ff and hot
  The booster's pair noise reaches ``out`` through the fold node's roughly 2 kΩ. B1 was doubled to 135 µA with a wider pair and B2 cut to 20 µA, which leaves B1 at 148 e- and B2 at 83 e-.

Channel operating point at ss and cold
  The whole channel's operating point did not converge at ss, 1.14 V, −20 °C (gmin and source stepping both failed, with NaN on every node). A 1 TΩ shunt from every node to ground (``rshunt=1e12``, in the configuration's simulator options) lets it converge. The shunt carries 1 pA per volt against the 5 nA leakage, so it moves no figure.

Bias start-up waiting for leakage
  At ss, 1.14 V, −20 °C the channel sat with the sink gate at 0 V for about 150 µs after the supply ramp. The NMOS cascode gate ``ncasc`` was fed from the PMOS master, whose own NMOS cascode hangs from ``ncasc``, so neither could start until leakage charged the node. ``ncasc`` is now fed from vdd through a 49 kΩ rppd, which needs no other current to start. The ``startup`` bench then settles in 269 µs there, set by the 40 µs filter on the sink gate.

Op-amp and integrators
----------------------

Op-amp gain of 9 dB
  The PMOS mirror of the first trial (8/2 µm) ran in strong inversion with 0.70 V across its gate, which left the input pair's drains 12 to 45 mV above its source, in triode. The mirror became 120/1.2 µm in weak inversion and the input pair was widened.

Loop gain that read 1 at −180° over decades
  The probe copies in the integrator loop bench shared one nbias diode of about 10 kΩ, and the sinks' gate-drain capacitance coupled the copies. Each probe copy got its own bias diode, and each op-amp a 1 pF decoupling capacitor on nbias.

integrator2 with 39° of phase margin
  The op-amp's input capacitance (about 0.6 pF) against R ∥ G2·R (8.5 kΩ) put a pole near 30 MHz inside the loop. A 55 fF lead capacitor across G2·R cancels it.

vbl buffer with 11 to 31° of phase margin
  The pole of the PMOS level shifter at the op-amp's − input sat inside the loop. A 1.4 pF bypass from the buffer output to the shifted node, and the followers' bulk at vdd, give it more than 60°.

Follower margin of 34° at ss and cold
  With Rz near 2.6 kΩ the compensation zero flattened the gain and pushed the crossover to about 250 MHz. Rz is now 2.1 kΩ with Cc = 1.84 pF.

Systematic offset of 0.85 mV at ff and hot
  The second stage's source-gate voltage did not match the mirror's. The driver went from 200 to 160 µm wide, which keeps the offset within 0.36 mV at all five corners.

Shaper delay of 28 ns
  The shaper alone peaked 97.5 ns after a step at tt, against 69.3 ns with ideal amplifiers, and the added delay ranged from 23 to 36 ns over the corners. integrator2's loop crossed near 9 MHz, because the op-amp's 1.84 pF compensation was sized for unity-gain followers. The two DC followers now use their own ``buffer`` cell, and ``opamp`` has 0.66 pF, a 140 µA tail and a 200 µA second stage (about 300 MHz). The added delay is 11 ns at tt and 7.8 to 15.6 ns over the corners.

Op-amp offset of 0.60 mV σ
  A 150 µm² input pair left the threshold mismatch dominant. The pair is 360 µm² and the mirror 240 µm², which gives 0.43 mV σ over 30 samples.

Op-amp gain of 41 dB at a 0.94 V input
  At ff and 85 °C the mirror's W/L of 40 set a high source-gate voltage, which left the input pair 0.11 V of drain-source voltage. Pair and mirror W/L of 62 and 60 leave 0.13 V and 46 dB.

integrator2 margin of 45 to 58° at the ff corners
  The pole of R ∥ G2·R (8.5 kΩ) with about 1 pF at the − input sat near the crossover. The zero resistor went to 7.3 kΩ and the lead capacitor to 122 fF, which costs about 3 ns of delay.

Buffer loops at 34 to 48°
  A 0.29 pF compensation capacitor was too small for the 40 µA output stage. 1 pF and 5.2 kΩ give 74 to 92°.

Gain 7.6 % high at ff and hot
  integrator1's + input took the buffered vref straight from the buffer that also sinks integrator2's input-network current. At a 0.94 V input the buffer's output resistance is about 0.3 kΩ, so the signal current moved integrator1's reference, a weak positive feedback that raised the gain by up to 8 % (17 % in the whole channel at ff_hot, where vref reaches 1.01 V). integrator1 now takes the buffered vref through a 100 kΩ and 5 pF filter, which keeps the offset cancellation at DC. The channel's gain spread fell from 32.9 to 42.1 mV/fC to 31.3 to 38.4 mV/fC.

Loop probes copied from the cells
  The integrator loop bench repeated the integrators' devices by hand, in order to open each loop. The integrators now bring each amplifier output (``drive``, ``refdrive``, ``bldrive``) out as a port apart from its load, the channel ties them together, and the bench opens each loop between the two ports of unmodified cells.

Baseline σ of 8.3 mV
  ``vbl`` was a PMOS copy of ibias through 25 kΩ. The NMOS and PMOS mirror errors of the copy added up to 2 % of the current, 5.1 mV σ of ``vbl``, which reaches ``out`` one to one. ``vbl`` is now 5/24 of vdd from 24 matched 25 kΩ rppd units (2 µA), with 0.2 mV σ, and the baseline σ is 5.35 mV over 30 samples. The baseline now moves with the supply by 0.21 V/V, which is common to every channel on the chip.

Operating point failing in some samples
  Even with the shunt, the channel's operating point failed to converge in one of 30 mismatch samples and at one corner after small changes, with NaN on every node. A ``.nodeset`` of ``in`` at vdd − 0.385 V in each channel bench gives Newton a start near the solution, and every corner and sample then converges.

Input pairs in triode at ff and hot
  vref follows the input transistor's source-gate voltage, so the shaper's amplifiers see their common mode at vdd − 0.25 V at ff, 1.26 V, 85 °C (vref 1.01 V) and at vdd − 0.49 V at ss, 1.14 V, −20 °C. With diode-connected PMOS mirrors the pairs' drains sat a full source-gate voltage below vdd: integrator1's pair had 96 mV of drain-source voltage against 165 mV of saturation voltage, the vref buffer's pair 59 mV against 172 mV, and the buffered vref sat 22 mV low. The mirror gate of every op-amp and buffer now hangs from a resistive divider below the mirror's drain (0.25 of vdd − gate in the op-amp, 0.23 in the buffers), with a matched divider from the first-stage output to the driver gate, so the drains sit about 0.2 V higher while the loads stay in moderate inversion. ``shaper_dc`` prints the least drain-source voltage above saturation over the 87 devices of the op-amps, buffers and vbl level shifter: 28.8 mV at ff_hot (integrator2's load) and 50 to 111 mV at the other corners.

Miller capacitor at the divided driver gate
  With the compensation capacitor moved from the first-stage output to the driver gate, the first stage's current reached it only through the 16 kΩ divider resistor below about 5 MHz, where the first stage's own output resistance (about 15 kΩ, estimated) took half of it. The integrator step response lost 14 % of its peak (``loop_int``, ff_hot). The capacitor stays at the first-stage output, and a 3.9 pF capacitor across the divider resistor carries the signal to the driver.

Integrator loops with 29 to 49° at ss and cold
  After the input pair became weakly inverted (W/L 250), the 7.3 kΩ zero resistor put the compensation zero near 20 MHz, the loop gain of integrator1 stayed flat between 20 and 100 MHz and crossed over at 220 to 250 MHz, where the output pole costs its phase (``loop_int``, ss_cold). A 1.6 kΩ zero resistor with 1 pF brings every integrator loop to 71° or more at the five corners.

integrator2's noise above 30 MHz
  ENC at ff_hot had 198 e- from integrator2, most of it between 30 MHz and 1 GHz (``noise``, contributors integrated by band), because the whole filter capacitor sat at the + input and the amplifier's own noise saw a noise gain of 1 + G2 up to the loop bandwidth. A capacitor across each G2 R (about 0.37 pF, equal on both sides of the difference amplifier) now sets the pole, so the noise gain falls to about 2 above 5 MHz. integrator2 gives 91 e- at ff_hot and 83 e- at tt.

Shaper noise from the mirror loads
  The op-amp's PMOS loads gave more noise than the input pair (integrator1 at ff_hot: load 81 e-, pair 58 e-), because the kit's PMOS has a thermal noise factor near 1.4 in moderate inversion. The level-shifted mirror cannot give the loads more overdrive at ff and hot, where it has only about 0.27 V, so the noise was cut at the pair instead: W/L 250 gives 1.4 times the gm of W/L 62 at the same current and half the gate capacitance on the summing node. integrator1 gives 97 e- at ff_hot, of which Rf1 gives 72 e-. A 714 µm² pair was tried for the offset spread (0.37 mV σ) and dropped, because its gate capacitance on integrator1's summing node raised the amplifier's noise gain and the channel's ENC by 12 e- at ff_hot.

Buffered vref moving 2.7 mV during 15 fC
  Read on ``vrefbuf`` rather than on the bias cell's vref, the disturbance of a 15 fC pulse was 2.9 mV at tt with the former buffer and 2.7 to 3.3 mV (tt, ff_hot) with a level-shifted one of about 100 µA (``recovery``). integrator2's reference input draws about 8 µA more during the pulse, and that follower had 87 Ω at low frequency and 280 Ω at 5.6 MHz (an ac current into ``vrefbuf`` at tt). The vref buffer is now its own cell (``refbuffer``, 60 µA tail and 80 µA output stage), and the divider resistors of integrator2 are 7.5 kΩ units instead of 5 kΩ. The disturbance is 0.43 to 0.79 mV over the five corners. With the NMOS-input CSA it reached 1.10 mV at ff_hot (``recovery`` on the schematic before the change), because the larger swing of v1 drew more signal current through the reference input. The divider units are now 10 kΩ, with integrator2's capacitors scaled by 0.75 to keep its time constants, and the disturbance is 0.37 to 0.74 mV over the five corners (``recovery``), 0.40 to 0.78 mV after the compensation change below. ENC moved by less than 1 e- at tt and ff_hot. A vref buffer output stage at 120 µA was tried first and dropped: with its driver's width kept it gave 0.81 mV at ff_hot but a buffer loop margin of 59.4° at ss_cold, and with a wider driver 0.80 mV and 56.7°.

vbl buffer output stage at ss and hot
  The vbl buffer's output sits at vbl, 0.24 V, where a copy of the bias diode keeps only 21 mV above its saturation voltage at ss, 1.14 V, 85 °C (``shaper_dc``). The output stage now sinks its current through a 6 kΩ rppd, which has no saturation voltage, and the buffer's loop margin rose to 82° or more.

Channel operating point at ff and cold with a short buffer driver
  A 64/0.5 µm buffer driver made the channel's operating point fail to converge at ff, 1.26 V, −20 °C (``pulse``, timestep too small), while 128/1 µm and 96/0.75 µm converged at every corner. The buffer driver is 96/0.75 µm.

Start-up delayed by the refout filter
  A 1 MΩ resistor in the 5 pF filter that feeds integrator1's reference delayed the start-up at ss_hot from 280 to 297 µs, because refout lags the slowly settling vref. The resistor is 330 kΩ (282 µs). Its noise gives 30 e- at ff_hot, against 36 e- at 100 kΩ.

Gain at ff and hot restored
  With the vref buffer's pair in triode at ff_hot, the buffered vref followed the signal current of the difference amplifier and lowered the gain there to 31.4 mV/fC with a peaking time of 86.5 ns (``pulse``). With the buffer in saturation the gain is 36.5 mV/fC and the peaking time 82.2 ns. The shorter pulse raises the series noise at ff_hot, so ENC there went from 976 to 984 e- although the shaper's own share fell from 245 to 133 e-.

Peaking time of 69.3 ns at ff and cold
  The ``pulse`` bench injected its 4 fC as a 10 ns trapezoid and timed the peak from the start of the current, which adds half the collection time, about 5 ns, to the channel's own peaking time, and the shaper had been centred with those 5 ns counted in the delay. With the charge in 0.5 ns, the peak came 69.3 ns after it at ff_cold, 70.1 ns at ff, 1.14 V, −20 °C and 70.4 ns at ss, 1.14 V, −20 °C, both with bcs passives, against at least 72 ns, and 102.2 ns at ss_hot (``pulse`` on the extracted CSA).

  Rd, Rb, Rf1 and integrator2's three capacitors made 6 % larger moved the peak by 2.8 ns at ff_cold and 4.3 ns at ss_hot, so about 46 and 71 ns of the peaking time scale with R and C there, and 23 and 31 ns do not. Halving the op-amps' Miller capacitors took 3.6 and 6.0 ns off, so most of the delay that does not scale, and most of its spread, is the op-amps' own, which grows as their gm falls with temperature. The passives alone spread the scaled part by ×1.54, more than the window's ×1.5, so only the delay that does not scale keeps the range inside it, and halving the Miller capacitors would have gained about 0.2 ns at each end for less phase margin. An rhigh resistor, whose temperature coefficient opposes the op-amps' drift, spreads ±25 % over its corners against ±10 % for rppd, so it would widen the range.

  Rd, Rb and Rf1 are now about 7 % longer and integrator2's capacitors about 7 % larger, which centres the range in the window: 72.7 ns at ff_cold to 107.4 ns at ss_hot (``signoff run signoff/bodrin.toml``), 0.7 and 0.6 ns inside its ends. The crossings give 73.5 ns (ff, 1.14 V, −20 °C, bcs) to 97.9 ns (ff, 1.26 V, −20 °C, wcs) (``make crossings``). At ff, 1.26 V, 85 °C with wcs passives the transient benches reached their operating point only through ngspice's transient fallback, and a copy of the ``pulse`` deck with an ``op`` before the transient gives 105.9 ns. The CSA loop gain at 5 MHz at the two hot crossings with bcs passives stays at 15.4 dB. Rf1 follows Rd, so the gain stays at 30.50 to 38.95 mV/fC. The longer shaping lowers the series noise, and ENC is 690.5 e- at tt and 811.9 e- at ff_hot in the same run, which meets the stretch row.

Start-up transient stopped at ss and cold
  After the shaper's resistors and capacitors changed, the ``startup`` transient at ss_cold stopped 16.8 µs into the power-up with timestep too small at ``ibias``. A maximum step of 40 ns instead of 50 ns, and a truncation tolerance of 3 instead of 7, each converge at all five corners with the same figures (199.45 µs at ss_cold). The bench uses the tighter tolerance, which ran faster.

ENC at ff and hot
-----------------

The channel misses the specification's 900 e- at ff, 1.26 V, 85 °C. The rppd and cap_cmim corners (bcs) shorten the shaper's τ by ×0.81 there, which raises the series noise by about 11 %, while the peaking-time window allows no longer nominal τ because ss, 85 °C with wcs passives already peaks at 106 ns. The fold sink, its degeneration and the two boosters also add more than the budget's 171 e- for the sink and cascodes at 85 °C. The row stays in the pending list with its best figure. Each attempt so far is recorded below.

Attempt 1, the present design
  ENC is 821 e- at tt and 976 e- at ff_hot (``noise``). The largest contributors at ff_hot are M1 (641 e-), the strip, interconnect and cable resistors (409, 245 and 225 e-), and the fold sink (239 e-). The budget expected 410 e- from M1 at 85 °C.

Attempt 2, more current and drain voltage in M1
  M1 had only 0.14 V of drain-source voltage at ff_hot, below its 0.15 V saturation voltage, so gm/gds was about 12. Lengthening the ``vcascp`` replica resistor gave M1 0.24 V and brought ff_hot to 949 e- (804 e- at tt). M1 at 1.5 mA (the budget's 4420 µm, the sink at 1.75 mA, M1's replica rescaled) then reached 909 e- at ff_hot and 769 e- at tt. It was not kept, because it broke two rows at tt: σ(vref − in) rose to 0.73 mV against 0.6 mV, since M1's current is the sink's minus the load's and both mirror errors reach it, and one baseline sample no longer converged. ss, −20 °C kept only 1 mV of room at the NMOS cascode, and ff_cold's peaking time fell to 72.4 ns. Doubling the cascode booster's current gained only 4 e-. The resistors, integrators and feedback current alone add up to about 614 e- at ff_hot, so more CSA current alone cannot reach 880 e- within the 4 mW limit.

Attempt 3, an AC-coupled NMOS input and a buffered CSA output
  The CSA now adds the gm of an NMOS input to M1's. Eight 100/0.3 µm devices sit at M1's drain and take 0.85 mA of its 1.5 mA, with their gates driven from ``in`` through a 10 pF cap_cmim and biased from ``vco`` through a gate resistor (first 3.6 MΩ of rppd, then 2.7 MΩ of rhigh, see the layout entries, and 5.4 MΩ since attempt 4). At L = 0.3 µm they give about three times M1's gm per unit of gate capacitance, so the series noise falls without a larger CT or more current in the fold sink, which carries only the difference of the two (0.8 mA). A PMOS follower drives the differentiator, so Rd and Cpz no longer load the cascode output inside the CSA loop (case D2). M1's drain-source voltage is taken from a replica of M1 over a replica of its cascode, so it follows M1's own saturation voltage (case D3). Measured with ``noise`` on the schematic, with the divider and Rf1 changes below:

  ===========================  =====  ======  ======  =======  =======
  ENC (e-)                     tt     ff_hot  ss_hot  ff_cold  ss_cold
  ===========================  =====  ======  ======  =======  =======
  Schematic, gate rppd lumped  699.1  818.5   737.7   674.2    603.0
  Schematic, final             704.7  831.2   741.7   679.6    603.8
  Extracted, final             702.2  829.6   742.2   678.7    603.1
  ===========================  =====  ======  ======  =======  =======

  The final netlists have the gate resistor as eleven rhigh segments of 2.7 MΩ in all and the larger booster capacitor (see the layout entries below). Every corner meets 900 e- with at least 70 e- to spare, and typical misses the stretch row of 700 e- by 2.2 e- extracted.

  At ff_hot the largest contributors are the strip resistor (440 e-), M1 (402 e-), the interconnect and cable resistors (263 and 242 e-) and the NMOS input (216 e-). M1 and the NMOS input together give 456 e- against 641 e- from M1 alone in attempt 1, and everything but the detector and the input devices about 380 e- against 500 e-. The 3.6 MΩ bias resistor was chosen for the start-up: at 5.4 MΩ the NMOS gate settled in 388 µs at tt, beyond the start-up row.

Attempt 4, a larger gate resistor with a start-up switch
  The gate resistor of the NMOS input gives about 178 e- at tt, and its current noise falls only with a larger resistance, which slows the start-up.

  Start-up is slow because Cc must take about 5.4 pC (10 pF at 0.54 V, tt) after power-up. ``in`` charges through the detector's 1.5 MΩ, the CSA output stays at the supply for up to 150 µs, and the rise of ``in`` lifts ``gco`` through Cc to 220 mV above ``vco`` at tt (125 mV at ss_cold). The charge then flows through the gate resistor, with ``gco`` settling at a time constant of 47 to 74 µs. ``out`` moves by about 0.45 mV for each mV that ``gco`` stands off its operating point (tt and ss_hot), because ``in`` follows ``gco`` by about 0.3 and the change of current in the 1.5 MΩ reaches the pole-zero copies, so ``gco`` must settle to about 4 mV. That takes about four time constants, and every extra ohm of linear resistance lengthens each one (``gco``, ``in`` and ``out`` printed at fixed times in a copy of the ``startup`` deck). A MOS pseudo-resistor was not tried, because ``gco`` carries about 0.9 nA of leakage at ff_hot (2.33 mV across 2.7 MΩ in the operating point). Through a resistance in the GΩ range the gate would settle far from ``vco``, and at 10 MΩ ``vref`` − ``in`` already reaches 15.3 mV at ff_hot against the 15 mV row.

  The design now doubles the segments to 166 µm (about 5.4 MΩ) and adds a start-up switch (``Msense``, ``Msenseload``, ``Mholdp``, ``Mholdn`` and ``Mhold`` in the schematic of ``csa``). A 0.5/1 µm PMOS compares the CSA output with vdd against a 0.5/8 µm NMOS load on ``nbias``, and an inverter drives a 1/0.5 µm NMOS from ``vco`` to ``gco``. While the CSA output sits at the supply, ``hold`` is high and the switch holds ``gco`` at ``vco``, so Cc charges from the ``in`` side. At the operating point ``sense`` is within 61 mV of vdd and ``hold`` is at most 5.3 µV at the five corners (``signoff sim signoff/bodrin.toml csa_op --schematic``), so the switch is off. A pulse only lowers the CSA output, which turns ``Msense`` further on: during 15 fC ``hold`` rises to at most 32 µV at tt, ss_hot, ss_cold and ff_hot (a copy of the ``recovery`` deck that prints ``hold``). After power-up at tt, ``hold`` is high from about 10 µs to 176 µs, and the output settles at 194.5 µs, with ``gco`` within 1.5 mV of ``vco`` when the switch opens (a copy of the ``startup`` deck).

  The drawn and extracted CSA (``make extract``) gives these figures, each from ``signoff sim signoff/bodrin.toml BENCH --corner CORNER`` with the fast path's cells in the channel. The 2.7 MΩ rows are the same runs on the extracted netlist of the drawing before the change (start-up not run at ff_cold and ff_hot).

  ======================================  =====  ======  =======  =======  ======
  Extracted CSA and feedback              tt     ss_hot  ss_cold  ff_cold  ff_hot
  ======================================  =====  ======  =======  =======  ======
  ENC, 2.7 MΩ (e-, ``noise``)             707.1  744.8   604.5    689.3    834.7
  ENC, 5.4 MΩ and switch (e-)             704.9  739.7   605.1    686.9    828.3
  Start-up, 2.7 MΩ (µs, ``startup``)      247.7  269.4   158.7
  Start-up, 5.4 MΩ and switch (µs)        194.5  195.8   198.5    184.3    183.8
  ``loopgain_5mhz_db`` (``loop_csa``)     18.04  17.00   19.19    18.43    16.21
  ``pm_deg`` (``loop_csa``)               81.06  79.45   81.38    82.86    81.88
  ``vref_in_mv`` (``csa_dc``)             9.05   10.08   8.46     8.55     13.08
  ``recovery_us`` (``recovery``)          0.245  0.305   0.288    0.257    0.301
  ``gain_mv_fc`` (``pulse``)              34.03  30.36   31.82    38.77    37.09
  ``peaking_ns`` (``pulse``)              89.8   107.5   99.4     74.7     82.1
  ======================================  =====  ======  =======  =======  ======

  The switch's gate costs 0.04 dB of loop gain at 5 MHz at ff_hot (16.25 dB before). Start-up now takes at most 198.5 µs. ENC falls by 2 to 6 e-, and the stretch row is still missed by 4.9 e- at tt. The gate resistor's own share falls only from 177.7 to 169.9 e- at tt (device spectra of the ``noise`` runs summed). In the shaper's band the line is long against its own RC length, so the segments near ``gco`` set its noise current, and doubling the length doubles the substrate capacitance along with the resistance. A longer rhigh line therefore cannot reach the stretch row.

Candidate's ENC read on a drifting baseline
  Before the layout, the candidate was run on a hand-edited copy of the extracted netlist, with the fast path's cells replaced by a load on ``df``, and gave 684.5 e- at tt against 700.0 e- for 2.7 MΩ. The drawn design gives 704.9 e- against 707.1 e-. In the candidate's ``noise`` run, ``out`` fell by 1.0 mV between the start of the transient and the 1 fC pulse (273.1 mV over 0 to 25 ns, 272.1 mV over 50 to 100 ns, read again with ``out`` averaged over three windows), while the 2.7 MΩ run stayed within 1 µV. The bench takes the baseline from 50 to 100 ns, so the drift raised the pulse height by 2.0 % (33.30 against 32.65 mV) and lowered every noise term by the same ratio. On the drawn netlist ``out`` moves by 0.03 mV before the pulse, and the height agrees with the 2.7 MΩ design within 0.1 %. The table above replaces the candidate's figures.

Mismatch samples at ff and hot with the CSA output at the supply
  ``signoff sim signoff/bodrin.toml recovery --corner ff_hot`` runs its 30 mismatch samples at that corner. In 8 of them the operating point failed, gmin stepping took over, and the channel settled with the CSA output at the supply, ``hold`` high and ``in`` at 0.71 V, so ``out`` never came back into its band. On the 2.7 MΩ drawing 3 of the 30 samples failed in the same way. The sign-off runs the mismatch rows at tt only, where all 30 samples recover within 0.37 µs. The fix named in the entry on operating points lost without the wire loads, a ``.nodeset`` of the CSA output in the channel benches, has not been tried here.

vref buffer margin at the crossing corners
  At ff, 1.26 V, −20 °C with wcs passives (``make crossings``), the vref buffer's loop had 45.2° of phase margin (``loop_int``), against 61.8° at ff_cold with typical passives. The margin there hangs on the zero resistor, which is rppd and larger at wcs: a 1.4 kΩ zero alone gave 75.3° at that crossing, but only 62.3° at ff_cold. The zero resistor went from about 2.1 to 1.4 kΩ and the Miller capacitor from 1.8 to 2.2 pF. The loop now has 67.4° or more at the five corners and 66.3° or more at the crossings, and the disturbance of a 15 fC pulse rose from 0.74 to 0.78 mV at ff_hot. A 2.7 pF Miller capacitor gave more margin but 1.05 mV at ss, 1.14 V, 85 °C with bcs passives.

Slow tail after 15 fC at ff and hot
  Before the ``refbuffer`` cell, ``out`` stayed 5.3 mV above its baseline 0.4 µs after a 15 fC pulse at ff_hot and 2.5 mV after 0.9 µs, about 1 % of the peak (``recovery`` with ``out`` and ``vrefout`` printed at fixed times). The tail was not a pole-zero error. The vref buffer, with its pair in triode (case D6), let ``vrefbuf`` move by 11.6 mV during the pulse, and the 100 kHz filter that feeds integrator1's reference integrated that move: ``vrefout`` stood 2.5 mV high at 0.3 µs and 1.6 mV at 0.5 µs, and integrator1 passed it to ``out``. With the level-shifted ``refbuffer`` and the 10 kΩ divider, ``vrefout`` stands 65 µV high at 0.3 µs and 56 µV at 0.5 µs, and ``out`` is within 0.15 mV (0.02 % of the peak) of its baseline from 1 µs on (ff_hot). ``recovery`` prints ``tail_pct``, the largest excursion from 0.5 to 1 µs in percent of the peak: 0.21 to 1.02 % over the corners, which is the shaper's own undershoot and ends near 1 µs. 30 mismatch samples return to the 1 % band within 0.24 to 0.38 µs at tt (row ``recovery_mismatch``).

Gain above its window at ff and cold
  With integrator2's divider at 10 kΩ units (see the vref disturbance above), the gain at ff_cold rose to 40.75 mV/fC against at most 40.25, while ss_hot gave 31.6 mV/fC (``pulse`` before the change). Rf1 was shortened by 2.5 % and Cf1 enlarged to keep Rf1·Cf1, which centres the gain: 30.8 mV/fC at ss_hot to 39.7 mV/fC at ff_cold with the peaking times unchanged within 0.2 ns (``pulse`` at the five corners).

Budget targets missed at typical
  The plan's ENC budget of 730 e- at typical is missed by about 90 e- (821 e-, ``noise`` at tt). M1 alone gives 541 e- where the budget expects 543, and the strip resistors 466 e- against 441, so most of the excess comes from the fold sink and its degeneration (about 250 e- together against 137), the boosters and the load. The plan's 2.5 mW is missed too (3.12 mW, ``power`` at tt, against the specification's 4 mW), because the two shaper op-amps draw 0.37 mA each for their 300 MHz and the two buffers with the level shifter another 0.18 mA, against 0.4 mA for the whole shaper in the plan.

Layout of the CSA core and its feedback
---------------------------------------

``make layout`` draws ``feedback`` and ``csa`` with the kit's Magic device generators (``layout/feedback.tcl``, ``layout/csa.tcl``) and writes ``build/layout/CELL.gds``. Each script holds a table of its devices and places them in rows.

In ``feedback``, Mf, the ten Mpz copies and the four fast Mpzf copies (all 2/5 µm) stand in one row with a shorted dummy at each end. Five Mpz copies stand on each side of Mf and two Mpzf copies outside them on each side, so each group is centred on Mf and the slow copies keep their places next to it. The ``pz`` bus runs under the row, the ``in`` bus under it, and the ``pzf`` bus under the substrate tap, which the fast drains reach on narrow Metal2. Grounded Metal3 lines on both sides of the ``in`` bus shield it from ``pz`` and ``pzf`` (see the entry on the fast copies below). Cf stands beside the row with the via stacks of both plates in the gap between them. In ``csa``, M1's 399 fingers are four rows of interleaved source and drain columns with a dummy at each row end, M2 stands beside them, and the NMOS input M6 (80 fingers) is one row above the PMOS well, next to the coupling capacitor and the gate resistor. The load, the cascodes and both boosters are rows under M1, with the follower's PMOS in a well of its own tied to ``outb``, and the sink M5 is four rows at the bottom. The coupling capacitor is drawn as nine 27.3 µm cap_cmim pieces, because the generator stops at 30 µm. LVS sums the pieces' area (6708 µm² against 6724 µm², 0.24 %), so the schematic keeps one XCc. At the kit's typical values the nine pieces give 10.10 pF, as the single capacitor does to 0.02 %. The gate resistor is eleven rhigh segments of 166 µm in series (XRg1 to XRg11, about 5.4 MΩ), which LVS matches one by one against the schematic's. They stand in one guard ring to the right of the PMOS well, from above the load resistors to the top of the coupling capacitor, and a Metal4 riser beside the ring takes the ``gco`` end to the ``gco`` bus. The start-up switch's detector and inverter stand in the gap of the NMOS row next to the follower, with the two PMOS devices in a small well of their own, so that ``Msense`` reaches the follower's gate strap on 14 µm of Metal3. ``hold`` runs on Metal5 to ``Mhold``, which stands under the ring's ``gco`` end, and a Metal4 riser beside the ring brings ``vco`` down to it. Each joint carries a label with its schematic net name (``rg1`` to ``rg10``), so the merged netlist names every segment after its schematic device.

``signoff run signoff/csa.toml`` finds no DRC error in either cell and an LVS match in both (71 devices and 17 ports in ``csa``, 16 devices and 6 ports in ``feedback``), and ``pm_csa`` is 79.4° or more at every corner on the extracted netlists.

====================================  =============  ==============
Figure (``signoff run``, extraction)  ``csa``        ``feedback``
====================================  =============  ==============
Size                                  161 × 276 µm   55.4 × 12.3 µm
Area (``area_um2``)                   44488 µm²      683 µm²
Wiring capacitance (``wiring_fF``)    4896 fF        51.7 fF
====================================  =============  ==============

The input net is wired short because its capacitance adds to the detector's in the noise. M1's gate straps are joined by two 1 µm risers, and one of them runs on up to the capacitor's top plates, which face away from the substrate. Magic's netlist (``make extract``) gives ``in`` 313 fF of wiring capacitance in ``csa``: 168 fF to ``vdd`` and 20 fF to ``vss``, so 188 fF to AC ground, with 91 fF to ``d1`` and 34 fF to ``gco``. A third riser over M1 added 14 fF.

``loop_csa`` on the extracted cells (``signoff sim signoff/bodrin.toml loop_csa --corner CORNER``, which ``signoff run signoff/csa.toml`` repeats) against the schematic (the same with ``--schematic``), both with the four fast copies and the start-up switch:

=========================  ==========  ================  ==============  ====================
Figure                     tt          tt, schematic     ff_hot          ff_hot, schematic
=========================  ==========  ================  ==============  ====================
``pm_deg``                 81.06       87.31             81.88           87.81
``ugf_mhz``                38.23       43.10             31.12           34.83
``loopgain_5mhz_db``       18.04       18.66             16.21           16.69
``b1_pm_deg``              65.49       67.61             64.93           66.62
``b2_pm_deg``              67.62       69.47             66.59           68.49
=========================  ==========  ================  ==============  ====================

The wiring lowers the crossover by 10 to 11 % and costs about 6° of CSA margin and 2° in each booster loop. ``loopgain_5mhz_db`` keeps only 0.21 dB above its 16 dB row at ff_hot, 0.04 dB less than before the start-up switch. Before the fast copies it was 16.75 dB there, and the schematic alone loses 0.74 dB to the copies' capacitance at ``out``. On the present extraction, ``noise``, ``startup``, ``csa_dc``, ``recovery`` and ``pulse`` were run at the five corners (attempt 4 above). ``linearity``, ``baseline``, ``power`` and the fast path's benches were not.

The LVS check of ``feedback`` is tested by a planted fault (``tests/faults/mpz_drain_to_in.patch``), which wires one Mpz drain to ``in``. ``signoff run signoff/csa.toml`` reports it in its faults stage as caught by ``lvs:feedback``.

The entries below were met while bringing both cells to zero DRC errors and an LVS match.

Feedback dummies counted by LVS
  The first feedback row shared every gate contact strip, so each end dummy had its gate on ``vgf`` and its drain and source on ``out``, and LVS counted it as a device that the schematic does not have. Each dummy now has its own gate, one poly space further out, tied with its drain and source to the substrate tap, and LVS drops it.

Fast copies coupled to the input net
  With the four Mpzf copies first drawn at the ends of the row and the ``pzf`` bus 0.7 µm under the ``in`` bus, ``loopgain_5mhz_db`` fell to 15.92 dB at ff_hot against its 16 dB row (``loop_csa`` on the extracted cells), while the extracted CSA with the feedback schematic gave 16.36 dB. Magic's netlist of ``feedback`` had 1.33 fF from ``in`` to ``pzf`` and 0.74 fF to ``pz``. Both nodes follow ``outb`` through Cdf and Cpz, so this coupling is a second feedback path beside Cf that the loop probe does not open, and with those two capacitors removed the bench gave 16.32 dB. The ``pzf`` bus now runs under the substrate tap, the fast drains cross the ``in`` bus on 0.3 µm Metal2, and grounded Metal3 lines on both sides of the ``in`` bus bring the coupling to 0.22 fF (``pzf``) and 0.25 fF (``pz``). The loop gain at 5 MHz is 16.25 dB at ff_hot, and ``in`` gains 4.4 fF to ground, which is negligible against the detector.

Resistors missing in LVS
  Magic writes its rppd cells without the EXTBlock marker (111/0), so LVS found no resistor in the CSA. ``make layout`` adds EXTBlock over each rppd's poly, grown by 0.18 µm, after Magic has written the GDS (``layout/extblock.py``). An rhigh also lacks nSD (7/0), and Magic's GDS input reads a resistor without nSD as rppd. The script adds nSD over the same area as EXTBlock on every rhigh, as the kit's rule Rhi.c asks.

Metal2 0.15 µm from the gate bar
  On a multi-finger device with L ≥ 0.42 µm and the gate contact on one side only, the kit's generator draws full-length source and drain vias 0.15 µm from the Metal2 gate bar, where M2.b asks for 0.21 µm. These devices are drawn with 90 % via coverage. A single finger drawn with ``conn_gates 1`` got a Metal2 gate bar across its own columns, so that option is given only to rows of more than one finger.

Dummies off their device's diffusion
  The generator centres a cell on its bounding box, which holds the gate contact on one side only, so the channel sits 0.095 µm off the cell's origin. The flipped end dummies first sat 0.19 µm off the shared diffusion and their contact cuts overlapped those of the device. Every row and dummy is now placed by its channel centre.

Latch-up rules LU.a and LU.b
  With taps only around the CSA's edge, the middle of the 50 to 100 µm rows lay more than 20 µm from a tap. A 1 µm tap strip now runs in every gap between rows, in the well and in the substrate.

Cf taller than the shortened feedback row
  With Mf and the copies at 2/5 µm, the row is 5.7 µm tall against Cf's 9.3 µm, and the via stacks that had reached Cf from under the row landed inside it. Magic reported Via4 on the bottom plate under the MIM (MIM.i) and TopVia1 within 1.17 µm of the MIM contact (MIM.c). Both stacks now stand in the gap between the row and Cf, and the plates are reached on Metal5 and TopMetal1.

One EXTBlock marker for each gate-resistor segment
  The segments of the gate resistor are 0.98 µm apart, so the EXTBlock grown by 0.18 µm over each one left 0.12 µm gaps, and the kit's deck found 61 EXTB.b errors on the 62 rppd segments of the first drawing (space or notch of 0.31 µm). ``layout/extblock.py`` now closes gaps under 0.31 µm between the markers of one rppd cell.

NMOS input tied to ground through the substrate
  LVS failed on ``csa`` because M6's sources reached ``vss`` only through the substrate. The Metal5 bus above the PMOS well had been drawn under a net name of its own, so the script drew no via from it to M6's risers or to the ground trunk. The bus is now drawn as ``vss``. M6 carries 0.85 mA, so the trunk from the bottom ``vss`` bus runs on TopMetal1 (4 µm wide), where it drops well under a millivolt, rather than the few millivolts that Metal4 would give.

The bias cell beside the drawn blocks
  Listed in ``signoff/csa.toml`` as a cell with an empty layout, the undrawn bias cell made ``pm_csa`` count as a schematic row ("bias has no layout yet"). The configuration includes the bias netlist (now ``build/xschem/bias.spice``) through ``[spice] include`` instead, so the row is judged on the extracted CSA and feedback with the bias schematic beside them.

Channel benches slowed by one transistor a finger
  On the earlier drawing of the CSA, before the NMOS input, Magic wrote every finger as its own transistor, 918 in ``csa``, so ``pulse`` on the extracted CSA took 52 s and ``noise`` 78 s at tt, against 8.1 s and 11.3 s on the schematic. ``make extract`` takes Magic's netlist (``signoff extract layout/extract.toml csa``) and writes ``build/merged/csa.spice``, in which each set of parallel fingers of one size is one device with ``m`` fingers (39 devices then, and 47 from 999 transistors on the present drawing). A merged device takes the name of its schematic device where both are alone on their nets, so probes such as ``@n.xcsa.xm1.nsg13_lv_pmos[ids]`` in ``csa_dc`` find it. On Magic's netlist those probes found no device, and ``csa_dc`` failed at tt and in all 30 samples because ``m1_a`` and ``m3_vdsat`` read exactly 0. The wiring capacitors are copied unchanged, 4313 fF in all (277 fF on ``in``, 62 fF on ``out``, 1165 fF on ``fold``), and the junction areas on every net are the same as in Magic's netlist. Both configurations name the file as the ``extracted`` netlist of ``csa``, and the sign-off checks it against the schematic and against Magic's capacitance. ``pulse`` then takes 13.5 s and ``noise`` 16.7 s at tt, each timed beside one other run, and the whole of ``signoff run signoff/bodrin.toml`` takes 634 s on two cores. ``feedback`` is simulated as Magic extracts it, because it holds only 17 transistors.

  Magic's own ``ext2spice merge`` was not used. It writes the first finger's junction areas under ``M``, and Magic gives the leftover diffusion of a net to one finger, so the merged netlist held 2.4 times the junction area of ``d1`` and 4.3 times that of ``sink``. ``bodrin.merge`` sums the areas of every finger on its own drain and source nets and divides them by the count. With ``m`` and the kit's subcircuit, a merged device gives the same current, admittance and noise as its fingers side by side to 10 digits. Written as one device with ``ng`` fingers and the total width instead, M1's drain admittance at 100 MHz came out 2 % lower.

  The figures of both netlists of that earlier drawing, as ``signoff sim signoff/bodrin.toml`` (``loop_csa`` from ``signoff/csa.toml``) gave them:

  ==============  ===========  ============  ===============  ================
  Figure          Magic at tt  merged at tt  Magic at ff_hot  merged at ff_hot
  ==============  ===========  ============  ===============  ================
  ``pm_deg``      114.243      114.324       112.309          112.232
  ``ugf_mhz``     18.106       17.960        9.622            9.572
  ``a0_db``       88.167       88.159        86.001           86.004
  ``gain_mv_fc``  34.552       34.572        31.157           31.175
  ``peaking_ns``  88.627       88.664        86.672           86.725
  ``enc_e``       813.2        812.9         967.0            966.6
  ==============  ===========  ============  ===============  ================

Input current lost through the shunt resistors
  The merged CSA crossed over 0.8 % lower than Magic's netlist at tt, and its baseline sat 1.4 mV higher, with ``csaout`` 0.94 mV lower. The cause is ``rshunt=1e12`` in the configurations' ``[spice] options``. ngspice puts the shunt on every node, including the internal gate node of each finger, so the 399 fingers of M1 drew 0.33 nA from ``in``, 3 % of the feedback current through Mf. With the shunt at 1e18 in both decks, the operating points agree within 17 µV, ``ugf_mhz`` within 0.005 %, ``gain_mv_fc`` within 0.005 % and ``enc_e`` within 0.02 %. The merged netlist has one gate node for M1, as the schematic has.

Operating points lost without the wire loads
  On the merged netlist, ``signoff run signoff/bodrin.toml`` found no operating point in ``loop_csa`` at ss_cold, in sample 2 of ``csa_dc`` and in sample 7 of ``baseline`` at tt, after gmin stepping, source stepping and the transient fallback had all failed. The schematic of ``csa``, now without its estimated wire loads, fails the same way in ``loop_csa`` at ss_cold. The cause is the start that the benches give Newton, which only sets ``in``. The three capacitors do not change the DC solution, only the path that the stepping methods and the transient fallback take to it. Magic's per-finger netlist converged at ss_cold through source stepping. A ``.nodeset`` of the CSA output (0.5 V in ``loop_csa``, 0.66 V in the channel benches) beside that of ``in`` made all three cases converge, to a phase margin of 109.3° at ss_cold, a baseline of 309.2 mV in sample 7 and 9.59 mV of vref above ``in`` in sample 2. The benches do not carry that nodeset yet, so ``pm_csa``, ``csa_open_loop_gain``, ``baseline_sigma`` and ``vref_offset_sigma`` fail in the sign-off until they do.

Gate resistor noise from its line capacitance
  With the gate resistor drawn as 62 rppd segments of 113 µm, the extracted channel gave an ENC of 732.3 e- at tt and 855.8 e- at ff_hot (``noise``), against 699.1 and 818.5 e- on the schematic. All of the difference came from the segments, which gave 271 e- at tt against 141 e- for the lumped resistor, summed from the noise bench's device spectra. The 7 mm of rppd has about 0.67 pF of substrate capacitance, which makes the resistor a distributed RC line. In the shaper's band the segments nearest ``gco`` act as a much smaller resistor, whose current noise is larger. A schematic with the same 62 segments gave 734.1 e- at tt. Raising Cc to 20 pF with 1.8 MΩ gave 710 e- at tt, but start-up then took 354 µs at tt against the 300 µs row.

  rhigh has 5.2 times the resistance of rppd per length for the same capacitance, so the line became eleven rhigh segments of 110.7 µm (1218 µm) in the schematic and in the layout, later shortened to 83 µm (below). The schematic gives 701.8 e- at tt and 827.7 e- at ff_hot, and starts up in 222.8 µs at tt. The extracted channel gives 701.0 e- at tt and 826.6 e- at ff_hot, of which the eleven segments contribute 171 e- at tt and 213 e- at ff_hot. It starts up in 130.7 µs at tt (``startup``). After 50 µs its ``gco`` follows the schematic's within 0.7 mV. The two start-up figures differ because ``out`` undershoots its settled level from about 140 µs on, by at most 2.45 mV on the schematic and 1.55 mV on the extracted netlist. The schematic's last crossing of the 2 mV band therefore comes on the way back, and the extracted one on the way down.

Start-up at ss and cold with the rhigh gate resistor
  With 3.6 MΩ of rhigh, the extracted channel started up in 345.5 µs at ss_cold against at most 300 µs (``startup``). rhigh rises by about 11 % at −20 °C, and the NMOS gate and ``in`` settle together after power-up with a time constant near 100 µs, twice R·Cc, because ``in`` moves with the gate through the coupling capacitor (``gco``, ``vco`` and ``in`` printed at fixed times). The segments are now 83 µm long (2.7 MΩ). Start-up takes 159 to 265 µs over the corners on the extracted netlist, and ENC rises by 2.9 e- at tt and 3.5 e- at ff_hot on the schematic. Attempt 4 later doubled the segments to 166 µm, with a start-up switch.

Booster B2 margin with the extracted wiring
  On the first extraction of the redrawn CSA, B2's loop kept 60.9° at ff_cold against its row of 60° (``loop_csa``), 2° below the schematic. Its compensation capacitor went from about 0.35 to 0.48 pF, which gives 65.5° or more at every corner extracted, while the CSA loop gain at 5 MHz moved by less than 0.1 dB.

Device probes on the extracted netlist
  ``csa_dc`` read M1's current and every saturation margin through ``@n.xcsa.DEVICE.nsg13_lv_pmos`` probes. On the extracted CSA it failed at every corner, because ``signoff`` rewrites these probes to ``xcsa.DEVICE_nsg13_lv_pmos`` there, as its help says (devices are renumbered in extracted netlists), and the error voided the whole run with ``vref_offset`` in it. The probes moved to their own bench, ``csa_op``, which the sign-off cannot run on the extracted netlist. ``csa_saturation`` and ``cascode_room`` stand in the pending list with their schematic figures, which the extraction does not move, because it adds wiring capacitance only.

Arrays in the merged netlist
  ``bodrin.merge`` first wrote M1's 399 fingers as one device of m = 399, so a testbench could not find ``xm1_1`` to ``xm1_19``, and a mismatch run drew one offset for the whole array where the schematic draws 19. A merged device whose schematic partners are several repeated instances of equal size is now written as those instances, each with its share of the fingers.

Baseline spread on the extracted netlist
  ``baseline`` with 30 samples gave σ = 4.52 mV at tt on the extracted CSA and feedback against 3.39 mV on the schematic. The two runs draw different random values for each device, because the netlists hold other devices in another order, so their samples are not paired, and the σ of 30 samples is itself uncertain by about 13 %. The difference has not been traced further. Both are within 8 mV.

Schematics
----------

The leaf cells (``csa``, ``feedback``, ``differentiator``, ``opamp``, ``buffer``, ``refbuffer`` and ``bias``) are xschem schematics drawn with the kit's symbols, and ``make netlists`` writes ``build/xschem/CELL.spice`` from them. The sign-off configurations, ``make extract`` and the merge take those netlists. ``integrator1``, ``integrator2`` and ``channel`` stay hand-written SPICE that instantiates them. Each schematic carries the operating point at tt beside its nets, from the run that its note names (``csa_op`` and ``shaper_dc`` with ``--schematic``, ``bias_dc``).

Before the hand-written SPICE of the leaf cells was removed, each xschem netlist was compared with it device by device (instance name, model, nets in order and every parameter). All seven matched in their ports and in every device (66 in ``csa``, 12 in ``feedback``, 14 in ``differentiator``, 36 in ``opamp``, 17 in ``buffer``, 27 in ``refbuffer``, 126 in ``bias``). The only textual difference is that xschem writes ``ng=1`` where the old files left the kit's default. On the xschem netlists ``signoff sim signoff/bodrin.toml pulse --corner tt`` gave 34.3437 mV/fC and 88.8527 ns, and ``noise`` gave 702.126 e-, as before, and ``signoff run signoff/csa.toml --only lvs`` matched both drawn cells.

Subcircuit header from xschem
  Netlisted as a top level, each cell came out as a flat deck without ``.subckt``. xschem writes the subcircuit header only with ``top_is_subckt`` set (``set top_subckt`` has no effect), and then lists the ports in the order of the pins in the file, which is therefore kept as the old port order.

Missing symbols netlisted silently
  A schematic that names a symbol outside the kit's library paths is netlisted with the device left out, and xschem still exits with 0. ``make netlists`` fails when the log reports a missing symbol or the netlist is empty.

Planted Rd fault inside the gain window
  The first differentiator fault drew Rd at a tenth of its length (4.15 µm). It raised the gain only from 34.3 to 37.3 mV/fC and moved the peaking time to 80.8 ns at tt (``pulse``), both inside their rows, so no row would have caught it for certain. The planted fault draws Rd at ten times its length instead, which gives 16.5 mV/fC and 126 ns at tt and is caught by ``gain`` at every corner.

Pole-zero current read through the extracted feedback
  ``shaper_dc`` first read the pole-zero current as the sum of the Mpz copies' drain currents. ``feedback`` is simulated from Magic's extraction, whose devices carry other names, so the bench stopped with unknown devices and ``shaper_saturation`` went unmeasured. The current is now read in Rd, which stays schematic.

Channel model
-------------

The entries below were met while building the Python model and its ``model`` bench, on the extracted CSA and feedback.

Model 18 % high on the input devices
  With every CSA device referred to ``in`` as CT times its current at ``out`` over the CSA's transconductance, the model gave 733.7 e- at tt against 702.1 e- from ``.noise`` (4.5 %). M1 gave 399 e- against 339 e- and the NMOS input 199 e- against 169 e-, while the strip resistors, the bias resistor and the shaper's terms agreed within 1 e-. A current at ``d1`` also moves ``d1``, which reaches ``in`` through M1's gate-drain capacitance, so the noise current itself drives part of the input capacitance: 4.4 pF of the 9.1 pF at tt. An AC current into ``d1`` of the channel gave 1/1.178 of the model's transfer at every frequency from 30 kHz to 30 MHz. The CSA deck now puts an AC current on every inner net of the CSA, and each device is referred through its own response at ``in`` and at ``out``. The cascode M2, whose noise reaches ``in`` only through ``d1``, went from 39 to 78 e- (80 e- in ``.noise``), and the model from 4.5 % to 0.46 % at tt.

Baseline sigma of 595 mV at ss and cold
  The offset sensitivities were first read from 1 mV steps with the tolerance tightened to reltol = 1e-6. At ss_cold four of the stepped operating points failed every stepping method, ngspice fell back to a transient operating point, and ``out`` landed at 0.80 V instead of 0.26 V. Each source now steps by 10 mV (10 nA for the Mpz current) at the configuration's tolerance, and a log with a transient operating point fails the run.

Model bench without the feedback layout
  ``signoff sim signoff/bodrin.toml model`` gave no value at tt because ``build/layout/feedback.gds`` did not exist. ``make extract`` draws only ``csa``, while the configuration gives both drawn cells a layout. ``make model`` therefore depends on ``layout`` as well as ``extract``.

Model bench without the fast pole-zero port
  After ``feedback`` gained its ``pzf`` port, the model's CSA deck still instantiated the cell with five ports, so ngspice stopped with "Too few parameters for subcircuit type feedback" and ``signoff sim signoff/bodrin.toml model --corner tt`` gave no value. The deck now holds ``pzf`` at the channel's ``df`` level, which the channel deck prints. The bench then gives 701.6 e- against 704.9 e- from ``.noise`` at tt (0.46 %). The five devices of the start-up switch fall into the CSA's other devices (2.2 e-), and the gate resistor gives 169.7 e-.

CSA deck failing beside the shaper deck
  In one ``make model`` run the CSA deck stopped at ss_cold with "Error on line 2054", while the same deck ran cleanly when started alone in that folder. The bench runs two decks at a time in one folder, and each run rewrote the folder's ``.spiceinit`` as it started, so one ngspice could read the kit's start-up file half written. The bench now writes ``.spiceinit`` once before any deck starts, and each deck keeps its own log instead of a shared ``ngspice.log``.

Fast path
---------

The entries below were met while building ``fastshaper`` and ``fastholder`` on their schematics, with the CSA and feedback on theirs (``--schematic``).

Holder output moved by every pulse
  The plan lets the holder drive the far end of Rdf, with the first pair reading ``df`` against a fixed level. After pole-zero cancellation the CR's output is a pure exponential, so all of Cdf's charge, 4 Q, flows through Rdf into that node: 60 fC for a 15 fC hit. On a held node of 10 to 20 pF this is a 3 to 6 mV step at the first pair's input, about 0.1 V at ``fout``, which decays only with the holder's loop. The first pair now reads ``df`` against ``fref``, the far end of Rdf itself, so the charge on ``fref`` is common mode. ``fref`` follows vref through 200 kΩ and about 2.8 pF, which keeps the charge off vref, and the holder feeds its correction into ``df`` as a current from the PMOS ``Minj``.

Fast gain 40 % low at ss and hot
  With the beta multiplier and the tails at L = 0.5 µm, the fast gain at 1 fC was 42.6 mV/fC at tt and 25.6 mV/fC at ss_hot (``fast_pulse``). The diode of the beta multiplier sits at 0.25 V of drain voltage and its copies at 0.5 to 0.7 V, and at this length the drain-induced shift moved their current more than the temperature did, so the stage currents did not rise with T and gm·R fell by about 14 % a stage. The bias devices and tails went to L = 1 µm. The gain was then 32.8 and 16.8 mV/fC, because the pair of stage 2 kept only 70 mV of drain-source voltage at ss_hot under a common-mode resistor that took 0.2 V. Rc2 now takes about 80 mV, the pairs are 20/0.5 µm, and the PMOS mirror of stage 3 is 20/0.5 µm for a lower source-gate voltage. The gain is 53.1 mV/fC at ss_hot and 78.4 mV/fC at tt.

Stage 3 pushed off balance by the holder
  In the first cut, fout rested at Ia·R3 of one side of the third pair, about 0.19 V at tt, so the holder held that pair at about 5 and 15 µA to reach vbl, which cost gain and range. Stage 3 now mirrors its side 1:2 into R3 = 25 kΩ with one bias unit (``Mfix``) taking its current back out of ``fout``. ``fout`` then rests at Ia·R3, close to vbl, while the gain is gm·R3.

Operating point lost at ss and cold
  With the fast path in the channel, every stepping method failed at ss_cold and ngspice fell back to a transient operating point with the CSA output at the supply (``fast_pulse`` and ``pulse``). ``channel_bench.spice`` then also started Newton with ``df`` at vdd − 0.385 V and ``fout`` at 0.25 V. With the discriminator in the channel, the operating point at ff_hot with 50 nA of leakage failed the same way (``fast_leakage``, a baseline of 167.5 mV still drifting), because ``df`` sits near 1.0 V there, far from its start. The start for ``df`` was dropped and ``hit`` starts at 0 V, which converges at both corners.

Peaking time with the discriminator's input
  After the discriminator joined ``fout``, its input capacitance lengthened the fast peaking time to 46.4 ns at ss_cold and 45.8 ns at ss_hot (``fast_pulse``, limit 48 ns). C3 went from 13 to 11.3 µm, which gave 45.2 ns at ss_cold.

Holder loop of 2 µs
  The first holder loop crossed over at 79 kHz (τ = 2.0 µs, ``loop_fast`` at tt), because ``Minj`` (1/4 µm) sat in weak inversion, where its gm/ID is largest. ``Minj`` is now 0.3/10 µm, near strong inversion, with gm = 1.15 µS at 0.24 µA. The loop then crossed over at 25 kHz (6.3 µs).

Holder DC gain of 26 dB
  The holder's loop gain at 1 Hz was 25.7 dB, and the baseline moved by 4.2 mV from 0 to 50 nA of leakage. The hold capacitor was about 11 pF of PMOS gate, whose tunnelling current loaded ``hold`` with about 12 MΩ. It is now four 25 µm cap_cmim units to vdd. The gain then reached 33.8 dB, limited by the 0.5/2 µm NMOS of the output mirror (16 nS at 26 nA), and the mirrors went to L = 8 µm. ``loop_fast`` now gives 32.6 to 42.1 dB, and ``fast_leakage`` 0.016 to 0.073 fC over the corners.

Holder loop time constant
  The holder loop's time constant is 3.0 µs (ff_cold) to 11.9 µs (ss_hot), against the plan's tens of µs. Its OTA slews at its tail current over the hold capacitor, so the start-up time grows with K·τ, where K is the gain from ``hold`` to ``fout``. Three designs were tried at tt: ``Minj`` in weak inversion with 11 pF of PMOS gate (τ = 2.0 µs, start-up not run), ``Minj`` at 0.3/10 µm with the same capacitor (τ = 6.3 µs, ``fast_startup_us`` = 164.2 µs), and the present one with 3.8 pF of cap_cmim and 1:20 mirrors (τ = 6.0 µs, 165.4 µs). A τ of 30 µs at the present K would need about 0.8 ms to slew ``hold`` through its 0.8 V at power-up, beyond the 300 µs of ``fast_startup``. The OTA saturates during a pulse, which limits the baseline move of a hit to K times its slew over the pulse.

Fast gain spread of 2.1 over the corners
  The fast gain at 1 fC was 76.3 mV/fC at tt, 51.9 at ss_hot, 52.0 at ss_cold, 110.2 at ff_cold and 82.8 at ff_hot (``fast_pulse``), although the plan holds each stage's gm·R to a ratio of rppd resistors. With no trim and ``vth`` set from one gain, the threshold in charge would move by the same factor between corners. An ``.op`` and ``.ac`` copy of the ``fast_pulse`` deck printed each stage's differential gain at 1 MHz: the three stages from ``df`` to ``fout`` gave 50.2 at tt, 36.5 at ss_hot, 38.4 at ss_cold, 69.0 at ff_cold and 51.3 at ff_hot, while the CSA's output per unit of input current moved by less than ±5 %. Three causes were found. The tails (L = 1 µm, weak inversion) sat at 0.3 to 0.78 V of drain voltage against 0.12 to 0.27 V on the diode Mba, and the drain-induced shift made them carry 1.05 (ss_cold) to 1.61 (ff_hot) times its current. The first tail follows vref, so stage 1 moved most. Inside the multiplier, Mbb sat 0.29 to 0.59 V above Mba for the same reason, so gm·Rs of Mba was 1.43 to 1.60 rather than ln 4. The output conductance of the 20/0.5 µm pairs also took 7 to 25 % off each load, most at ff_hot, where the first pair kept 0.30 V.

  Mba and the four Mbb now stand under cascodes (Mca, Mcbb) whose gate ``vc`` is one cascode Vgs above I·Rv, so all five see the same drain voltage. Every tail unit is a copy of Mba under a cascode of Mca's size on ``vc``, so it carries Mba's current at Mba's drain voltage. The pairs are 40/1 µm in stage 1 and 20/1 µm in stages 2 and 3. Mba went to 20/1 µm, Rs to 26 µm to keep about 7 µA, the loads to 85 µm, and Rc1 (12 µm) lowers the first stage's outputs so that the pair of stage 2 keeps its drain voltage at ff_hot. The PMOS mirror of stage 3 is 40/0.5 µm for room at ss_cold. The same ``.ac`` copy then gave 50.8, 43.6, 54.0, 58.5 and 52.1 for the three stages. A ``vc`` made from a diode at a sixteenth of Mba's density (to track ``vbn``) was tried first, but at ff_hot ``vbn`` is only 0.13 V with Mba at 40/1 µm, Mba went into triode and the stages gave 36.8 there. At ff_hot ``vbn`` is still only 0.16 V, so Mca leaves saturation and the tails carry about 7 % more than Mba.

  With C1 and C2 at 10.5 µm and C3 at 9.4 µm, the larger pair gates lengthened the fast peaking time to 49.9 ns at ss_cold and 49.8 ns at ss_hot (limit 48 ns). C1 and C2 went to 9.2 µm and C3 to 8.3 µm.

  ==========================================  ======  ======  =======  =======  ======
  Figure (``--schematic``)                    tt      ss_hot  ss_cold  ff_cold  ff_hot
  ==========================================  ======  ======  =======  =======  ======
  Fast gain before, 1 fC (mV/fC)              76.3    51.9    52.0     110.2    82.8
  Fast gain now, 1 fC (mV/fC)                 70.26   58.61   69.01    81.33    75.35
  Fast peaking time before, 4 fC (ns)         39.56   44.61   45.16    35.62    35.28
  Fast peaking time now, 4 fC (ns)            41.76   46.16   46.33    38.38    38.38
  ==========================================  ======  ======  =======  =======  ======

  The gain then stayed within −16.6 % and +15.8 % of its tt value, and the ratio of the largest to the smallest was 1.39 against 2.12. Each figure is from ``signoff sim signoff/bodrin.toml fast_pulse --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --schematic``. The fast path's other rows stay met (same command with ``fast_noise``, ``fast_leakage``, ``loop_fast``, ``startup``, ``timing`` and ``fast_recovery``): ENC 890 to 1143 e-, walk 13.1 to 17.3 ns, jitter at most 1.06 ns, recovery at most 0.72 µs with no false edge, baseline move at most 0.066 fC, holder margin at least 88.6°, start-up of ``fout`` at most 175 µs. The channel takes 3.674 mW at tt (``power``), and the slow ENC is 707.8 e- at tt and 834.1 e- at ff_hot against 708.0 and 836.2 e- before (``noise``).

  The bias loop's largest gain rose from −8.6 to −9.1 dB to −6.07 (ss_hot) to −6.21 dB (``loop_fast``), against at most −6 dB, so that row kept only 0.07 dB. Its cause was not traced.

  The cascoded multiplier was withdrawn, and ``fastshaper`` is back to the uncascoded design of the figures before. With it in the channel and the CSA extracted, ``signoff run signoff/bodrin.toml`` found the channel's operating point converging only through ngspice's transient fallback: the ``model`` bench stopped at tt, ss_cold and ff_hot (its channel deck failed every stepping method at ss_cold and ff_hot, and nodesets on ``df``, ``fref``, the holder's ``hold``, ``vbn`` and ``vc`` did not help), and 6 of the 30 ``threshold`` samples printed no figure. With the uncascoded shaper the ``model`` bench runs at all five corners (``signoff sim signoff/bodrin.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot``). The fast gain therefore still spreads by a factor of about 2.1 over the corners, and ``vth`` must be set from the fast gain of the corner of operation. A cascoded bias whose operating point converges without help is the next attempt.

Fast baseline lost with 50 nA at tt
  With the cascoded Mba (withdrawn, see above), ``fast_leakage`` gave 1.61 fC at tt. Its operating point with 50 nA, after the run with none, failed every stepping method and fell back to a transient operating point, which left ``fout`` at 139 mV and still drifting. Mk2 sensed ``vbn``, and behind Mca that gate can rest high with no current in the multiplier, which holds the kick off. Mk2 now senses ``vc``, which Mpd lifts only once current flows. No corner then fell back to a transient operating point, and ``fast_leakage`` gave 0.022 to 0.066 fC.

Supply record with the channel off its operating point
  With the fast path and the start-up switch in the channel, the ``supply`` record's operating point failed every stepping method at tt and ff_hot and fell back to ngspice's transient one, which left the CSA output at the supply and gave a 1 fC height of 0.09 mV and 79.9 fC per mV. The deck drove ``vdd`` through a controlled source from a noise diode. The supply's noise is now an ac drive on the plain supply source, whose squared transfer to ``out`` is integrated from 1 kHz to 1 GHz for 1 µV/√Hz, and the operating point converges directly: 12.3 fC per mV at tt and 11.8 at ff_hot (``signoff sim benches/records.toml supply --corner tt,ff_hot``), as before the fast path.

Second operating points in the fast benches
  ``fast_leakage`` measured the baseline at 50 nA from a second operating point after the run with none, and ``threshold`` ramped ``vth`` in a second run. In ``signoff run`` the second operating point fell back to ngspice's transient one at ff_hot (old shaper) and ss_cold (cascoded shaper), which left the holder unsettled and gave 1.19 and 0.58 fC against at most 0.1, and in 6 of 30 threshold samples it left ``fout`` off its baseline. Both benches now run one transient from the channel's operating point: ``fast_leakage`` steps 50 nA more into the strip at 2 µs and reads the settled baseline from 90 to 100 µs (with a drift check against 80 to 90 µs), and ``threshold`` ramps ``vth`` after the 1 fC pulse in the same run. ``fast_leakage`` gives 0.026 to 0.066 fC over the corners with either shaper, and ``threshold`` 0.054 fC σ over 30 samples with the cascoded one.

Discriminator
-------------

The entries below were met while building ``discriminator``, first in its own bench (``signoff sim signoff/bodrin.toml discriminator --corner tt --schematic``, with ``--samples 30`` for the offset spread) and then in the channel. The delay is read at 10 mV beyond the rising trip point.

Delay of 36 ns with cross-coupled loads
  The first cut was a PMOS pair into NMOS diode loads with a cross-coupled pair beside them for the hysteresis (β ratio 1.1), 20 µA in the tail. Its delay was 36.4 ns at 10 mV, because a 10 mV overdrive gives the pair only about 2.5 µA of difference current, which must swing the load nodes (about 0.4 pF of gate each) by some 0.2 V through the latch. The cross-coupled pair was removed, the load nodes stay near one gate-source voltage, and a high-impedance node after a mirror takes the swing. Hysteresis now comes from a small current that ``hit`` steers into the side that is ahead. The delay fell to 12.4 ns.

Offset spread of 2.8 mV with diode loads
  With the pair at 20 µm² and the diode loads and mirrors at 16 and 8 µm², 30 samples gave σ(vos) = 2.78 mV against the 2 mV allowed. The NMOS loads sit near 0.15 V of overdrive, which the input range down to vbl (0.24 V) allows no more than, so their gm is about 0.6 of the pair's and their threshold mismatch reaches the input almost whole. The discriminator became a preamplifier with rppd loads, whose ratio spreads by well under 1 %, ahead of a small comparator whose offset is divided by the preamplifier's gain.

Offset spread of 4.5 mV behind a gain of 4
  The first preamplifier (gain about 4.3, 18 kΩ loads) drove a comparator with 0.5 µm² diodes and mirrors, and σ(vos) was 4.47 mV. The loads went to about 20 kΩ with a 31 µA tail, and the comparator's diodes and mirrors to 1/2 µm (W/L 0.5), which lowers their gm and so their share. σ(vos) is now 1.31 mV (1.78 mV with 2/1 µm diodes).

Delay of 14.5 ns with a larger comparator pair
  A 4/1 µm comparator pair loaded the preamplifier's nodes with about 40 fF of gate, and the diode on the side that was off started from 50 mV and needed 3 to 4 ns to reach its threshold. The pair went back to 3/0.5 µm, and two keep-alive sources of about 0.6 µA hold each diode near its threshold. The delay is 7.5 to 9.1 ns over the corners.

Timestep too small at the trip point
  In one of 30 samples the triangle run stopped at the rising trip point with "Timestep too small" at ``xbias.pmasterc``, with a 5 ns largest step. The same sample ran with a 1 ns largest step, which the bench now uses.


Threshold of 1.18 fC in one sample
  In 30 samples of ``threshold`` one sample gave 1.18 fC, with ``hit`` tripping while ``vth`` was still 14.6 mV above the baseline of the 1 fC run. The ramp's run had changed the threshold source into a PWL source with ``alter``, its operating point failed every stepping method, and ngspice fell back to a transient operating point, which left ``fout`` 15 mV high and drifting with the slow holder. The same sample converged by source stepping when only parameters changed between the runs. The ramp is now a current into ``vth`` set by a parameter, and each run of ``timing``, ``threshold`` and ``fast_recovery`` compares its baseline with that of the first run and prints no figure when they differ by 1 mV or more.
