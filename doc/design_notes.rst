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
