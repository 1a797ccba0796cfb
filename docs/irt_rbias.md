# irt_rbias: the replica-bias generator

irt_rbias drives the bias track of its row.  Its one signal port, BIAS, is an
output; ports `BIAS VDD VSS` (hand schematic
`src/irtick/cells/schematics/irt_rbias.cdl`).  It has no logic: the
specification ("First release") gives it a DC test instead of a logic check,
reported below.

## The circuit

The replica biasing scheme of the self-aligned threshold inverter (SATI)
('0.5-um 3.3-V BiCMOS Standard Cells with 32-kilobyte Cache and Ten-Port
Register File', section III-A): a differential amplifier, a dummy cell and a
dummy sense amplifier set the gate voltage of the SATI's NMOS N1 so that its
logic threshold sits at the middle of the input swing, whatever the process,
voltage and temperature.  In irtick:

- **The swing.**  irt_sati_1 is biased for a small swing from 4/9 to 6/9 of
  the supply (0.533 V to 0.800 V at tt 1.20 V), driven by the user's sender;
  irtick ships no small-swing sender yet.  Its **midpoint is 5/9 of the
  supply** (0.667 V at 1.20 V).  The swing is centred above half the supply
  because the SATI's pull-down runs through two NMOS in series (N1 and the
  input NMOS), and so that the amplifier's NMOS input pair keeps its tail in
  saturation at ss 1.08 V.
- **The dummy cell** makes the midpoint: nine equal rhigh resistors
  (w 0.5 um, l 2 um each) in series from VDD to VSS; their node MID four
  segments below VDD sits at 5/9 of the supply.  Equal segments carry the same
  current and match in shape, so the ratio holds at every corner; only their
  mismatch moves it (see "Mismatch").
- **The dummy sampler** is irt_sati_1's input stage (PMOS and NMOS on the
  input, N1 in series on BIAS; the same devices as irt_dly_1's starved first
  stage) with its input tied to its output, node T.  T therefore sits at the
  stage's logic threshold, the input at which its output equals its input:
  the threshold that the DC test below measures on irt_sati_1.
- **The amplifier** is a five-transistor operational transconductance
  amplifier: an NMOS input pair (two fingers of 0.64 um, l 0.5 um each), a
  PMOS current mirror (l 0.5 um) and an NMOS tail (l 2 um) with its gate on
  MID.  Its output is BIAS.
- **The loop's sense.**  T drives the input on the mirror's diode side, MID
  the other.  When the threshold T rises above MID, BIAS rises, the N1 of the
  dummy (and of every irt_sati_1 on the track) pulls harder, and T falls:
  negative feedback.  The loop settles where T equals MID.
- **Compensation.**  BIAS is the amplifier's high-impedance output and the
  loop's dominant pole.  An NMOS gate capacitor MC on BIAS (five fingers,
  w 0.64 um, l 3 um, about 0.1 pF) keeps the loop stable when BIAS carries
  only a few cell tracks; the second pole, at the dummy's node T, lies at a
  low impedance (the dummy's input tied to its output).  Without MC, a
  schematic trial with 3 fF on BIAS oscillated at ss 1.08 V -40 C.

The bias track then carries the loop's BIAS to every irt_sati_1 and every
irt_dly_* of the row.  The BIAS it delivers depends on the corner (the table
below); the delay cells' Liberty is written at the nominal bias 0.70 V and at
0.55 V, not at the values the loop delivers (UNMET.md).

## The DC test

`irtick dctest` (`src/irtick/char/dctest.py`, `loopstab.py`, `dcreport.py`)
runs on the extracted netlists and writes the section below.

- **Loads.**  irt_rbias drives the BIAS net, loaded by one irt_sati_1 (its
  input held at the midpoint) and by the tracks of 32 irt_dly_1 (a TDC line of
  32 taps, inputs low).
- **The loop's state** comes from a transient that starts with every node at
  0 V and ramps both supplies from 0 V in 100 ns; the run lasts 3 us with a
  time-step cap of 0.5 ns, and BIAS must have settled (at most 0.2 mV peak to
  peak in the last 1 us).  A DC operating point alone is never used: with the
  amplifier's inputs swapped, a DC solution can sit on the loop's unstable
  balance point and pass a broken loop.
- **The threshold** of irt_sati_1 is the input at which its first stage's
  output equals its input, the point the loop zeroes in the dummy.  Another
  definition (the input at which Y crosses half the supply) would measure the
  output stage too, which the loop does not see.  It is found by a DC sweep of
  A from 0 V to the supply in steps of 0.5 mV, with BIAS held by a source at
  the settled value, and a linear interpolation between the two steps where
  the output minus the input changes sign.  A sweep that never crosses, or
  crosses more than once, fails.
- **Points**: tt 1.20 V, ss 1.08 V and ff 1.32 V (the kit's `mos_tt`,
  `mos_ss`, `mos_ff`), each at -40, 25 and 125 C; the rhigh resistors take the
  kit's `res_typ`, `res_wcs` and `res_bcs` with them.
- **Pass**: the threshold lies within **10 mV** of the midpoint at all nine
  points.  10 mV is under a tenth of half the swing (133 mV at tt) and under
  the mismatch sigma below, so the loop's own error is small beside what
  mismatch leaves.
- **Loop open**, for comparison: BIAS held at the closed-loop value of tt
  1.20 V 25 C at all nine points, and the threshold's spread then.

<!-- dctest report: begin (written by `irtick dctest`) -->
<!-- dctest report: end -->
