# irt_tdctap_1: a TDC tap

One tap of a time-to-digital converter line: a bias-controlled delay stage from
A to Y (Y is the next tap's A) and a flop that samples the stage on the rising
edge of CLK into Q.  A line of taps abutted on one row shares BIAS through the
template's track; each tap's Q holds whether the edge had passed that tap when
CLK rose.

Ports (the .SUBCKT order of the schematic `src/irtick/cells/schematics/irt_tdctap_1.cdl`):
A, BIAS, CLK (inputs), Q, Y (outputs), VDD, VSS.  No QN and no reset: a TDC
line reads each Q once per clock and has no state to clear, and a reset would
add a device to every stack of the flop's clocked path (see below).

## Circuit

- **Delay stage**: irt_dly_1's starved stage (MNS on BIAS under MNI, MPI) from
  A to N1, then two inverters that read N1: MNY/MPY drive Y, MND/MPD drive the
  flop's input D.  Y's load (the next tap, the wire) does not reach D, so the
  setup and hold on A do not depend on what Y drives.  A to Y and A to D do not
  invert.
- **Flop**: a true single-phase clock (TSPC) flop, positive edge, with an
  output inverter.  Stage 1 (MP1A on D, MP1B on CLK, MN1 on D) follows D while
  CLK is low; stage 2 (MP2 on CLK, MN2A on X1 over MN2B on CLK) precharges X2
  while CLK is low and evaluates once CLK is high; stage 3 (MP3, MN3A on X2
  over MN3B on CLK) drives QB while CLK is high; MNQ/MPQ drive Q.  In stage 1
  the clocked PMOS sits next to X1, so that once CLK is high X1 shares no
  charge with the node between the two PMOS.

## Why a TSPC flop

The cell is chosen for the highest clock at which it still samples correctly
(the specification, "Proof for this project"); "correctly" there means edges
of A that keep clear of the flop's flip point (those of the highest-clock
measure do): an edge within a few picoseconds of it leaves Q between the
rails ("At the boundary" below).  The kit's sg13g2_dfrbp_1 is
a static master-slave flop with a reset (what limits the kit tap's period is
in "Highest clock" below).  The TSPC flop:

- has one clock phase: no clock inverter inside the cell, so no time is spent
  making CLK's complement and no overlap of two phases has to be covered;
- puts CLK on four gates (MP1B, MP2, MN2B, MN3B) and has nine devices in the
  flop plus the output inverter, against the master, slave, clock inverters
  and reset gates of a static flop;
- has at most two devices in series in each stack.

What it costs:

- **It is dynamic.**  X1 and X2 float while CLK is high and QB floats while
  CLK is low; leakage moves them, so each clock phase has a longest duration.
  The cell is for a clock that keeps running (a TDC sampled by a reference
  clock); it is not a flop that holds Q while the clock is stopped.  The
  limit the library states is LONGEST_PHASE_NS of `src/irtick/char/seqchar.py`
  (which `src/irtick/proofs/dynhold.py` proves):
  **each clock phase at most 20 ns** (a clock of at least 25 MHz at 50 % duty).
  The Liberty's setup, hold and pulse widths are judged over a phase of that
  length too (section "Liberty"); with a longer high phase, a falling A that
  meets the hold by a few picoseconds can still change Q late (at tt, CLK
  slew 0.3294 ns, hold -0.1281 ns, Q already holding the stored value: A
  edges 0.1270 and 0.1250 ns before CLK changed Q 30.4 and 45.2 ns after the
  clock edge with CLK high for 60 ns, in trials on 2026-12-18 on the
  extracted cell, time steps of at most 1.9 ps).
  `tests/test_proof_dynhold.py` simulates the extracted cell at tt, ss and ff,
  each at its supply and 125 C, with phases of 20 ns and the data input
  pulling against the stored bit, and fails unless Q holds; it also shows that
  phases of 200 ns at ff 1.32 V 125 C lose the bit.  Liberty carries no
  longest pulse width, so STA does not check this limit (UNMET.md).
- Area, clock load and leakage against the kit tap: the tables below.  The
  tap is about half the kit tap's area; its CLK load (the greatest over the
  states of A and Q) is nearly three times the kit flop's, because CLK drives
  four full-width gates where sg13g2_dfrbp_1 buffers its clock inside; its leakage is several times the kit tap's, because in a
  held state a floating node of the flop can sit part-way and keep a stage
  partly on (the Liberty section says how leakage is measured).  What that
  buys is in the second table: a shorter CLK to Q and far shorter least
  clock pulses than sg13g2_dfrbp_1's.
- **It does not regenerate.**  Nothing feeds QB or Q back into the flop, so
  a sample taken as D moves is not driven to a rail: an edge of A within a
  few picoseconds of the flip point leaves Q at a level between the rails
  ("At the boundary" below, with what a user of the tap must do).
- At the flop's own input D the hold time is positive (once CLK has risen, X1
  must not move before X2 has evaluated); at A, which the stage delays before
  D, setup and hold are the Liberty's (hold on A is negative).

## At the boundary

A TDC tap samples an edge that keeps no fixed time against its clock, so an
edge of A close to the point where the stored value flips is part of its
normal work.  A flop that regenerates drives such a sample to a rail, taking
longer the nearer the edge is to that point.  **irt_tdctap_1's flop does not
regenerate**, and this is not mended:

- Why: once CLK has risen, X2 is discharged through MN2A and MN2B for as
  long as X1 is high.  An edge of D during that evaluation stops the
  discharge part-way: a rising A makes D rise and MN1 pull X1 low; a falling
  A leaves X1 part-way up and floating (MP1B is off).  No device feeds QB or
  Q back into X2 or X1, so X2 keeps the level it reached; stage 3 and the
  output inverter pass that level on, and Q holds a level set by the offset,
  between the rails, moving only as fast as the floating nodes leak.
- How wide: the table below gives, for each point and edge of A, the
  *band*: the steps of S (0.25 ps apart) after which Q, 1 ns after the
  sampling edge, lies between 10 % and 90 % of VDD.  At BIAS 0.70 V, A
  rising, it is 2.75 ps wide at tt 25 C and 7.00 ps at ss
  (9.00 ps at ss -40 C); A falling, 0.50 ps at tt 25 C and 1.25 to
  2.00 ps at ss (-40 to 125 C), 5.00 to 7.75 ps after the flip point.
  With BIAS at VDD (where the highest clock is judged) it is 1.75 ps at
  tt and 5.25 ps at ss for a rising A, 0.25 ps at tt and 2.00 ps at ss
  for a falling one (until 2026-12-19 the report missed the falling A's band
  at ss: "The measure" below).  In the same bench the kit's
  sg13g2_dfrbp_1 (its SPICE netlist, not extracted) leaves no step in the
  band at tt, and one (Q at 0.924 V, 0.25 ps past its flip point) for a
  rising D at ss 125 C: it regenerates, and so close to its flip point it
  takes more than 1 ns at ss.  A falling A's flip point also depends on the
  flop's history by about a picosecond: M1, between MP1A and MP1B, floats
  while D is high and keeps the charge earlier cycles left there
  (`src/irtick/proofs/boundary.py` says how far).  And for a falling A the
  band lies after the flip point: between them (2.75 ps at tt 25 C, 5.00
  to 5.75 ps at ss) Q still
  reads the old value 1 ns after the edge and the new one 3.9 ns after it,
  flipping late and slowly.  Earlier A edges change Q later still, within a
  20 ns phase: at the fastest edges, tt 25 C, those from 0.1085 ns before
  CLK (the Liberty's hold) up to the flip point, and at slower clock edges a
  wider span (the case c-tap-lateflip of the project's issue tracker: up to
  25 ps at ss, CLK slew 0.3294 ns).
- Where: the band and the late changes lie inside the window between the
  Liberty's hold and setup on A (tt, A rising: S from 0.324 to 0.391 ns; the
  band from 0.3590 to 0.3618 ns; A falling: S from 0.1085 to 0.1311 ns at
  the fastest edges, the latest A edge that kept Q through a 20 ns phase in
  the characterisation's trials), so a design that meets setup and hold, with
  clock phases of at most 20 ns, never samples in them: since 2026-12-18 the
  Liberty judges each trial over the whole phase (section "Liberty"); before,
  the written hold of a falling A was short by 5 to 37 ps.  A TDC cannot meet
  them: its edges come at any time.  The
  share of edges that leave one tap of a line in the band is the column
  "band / step": up to 3.46 % (BIAS at VDD, ss 125 C, A rising; 1.35 to
  2.05 % for a falling A at ss).

What a user of the tap must do:

- Read no Q straight into logic.  Resolve each Q with a flop that
  regenerates, clocked by the same CLK, before anything reads it, such as the
  kit's sg13g2_dfrbp_1 sampling it at the next rising edge.  The table's last
  column: at every in-band step of the grid at BIAS 0.70 V, at all nine
  points, that kit flop's Q is within 10 % of a rail 1 ns after its edge.
  Only those steps were run; a level right at the kit flop's own flip point
  would leave it undecided for longer, as it does any flop.  This costs one
  clock of latency and a kit flop per tap.
- Decode the line's thermometer code so that a tap that resolves either way
  costs at most one step (a bubble of one tap).

Why it is not mended: a flop that regenerates needs positive feedback from
QB or Q into the node that holds the sample, and a latch that closes on the
clock edge.  A trial on 2026-12-18, not kept, on the extracted netlist with
devices written into it: a PMOS keeper from VDD to X2 gated by QB (W 0.15 or
0.30 um, L 0.13 um) still left up to 7 steps of the grid in the band 1 ns
after the edge at ss 125 C (A rising), because that keeper is barely on
until QB has fallen, and 3 steps at ss 125 C for a falling A, where X1 is
left floating part-way; an NMOS keeper of the same size from X2 to the
clocked foot of stage 3, gated by QB, added to it, lost the new value after
an old 0 at tt at every offset up to 1 ns, because the old QB discharges X2
before stage 3 switches.  (That trial ran from ngspice's operating point with
12 to 33 copies of the cell in one deck, each time step at most 5 ps.)  A flop that
regenerates at every offset is a redesign of the flop (and of its layout,
Liberty, highest clock, costs and block), not done in this work.

The measure (`src/irtick/proofs/boundary.py`): the bench of the case
c-tap-boundary of the project's issue tracker, run at every point of the DC
test at BIAS 0.70 V, at tt 25 C and ss 125 C with BIAS at VDD, and on the kit
flop at those two points.  The grid of steps covers both the flip point and
the read point (where Q, 1 ns after the edge, crosses VDD/2), because the
band lies around the read point: for a falling A several picoseconds after
the flip point, further at ss than at tt.  Until 2026-12-19 the grid covered
only 4 ps to each side of the flip point and was widened only where the band
reached one of its ends; at ss with a falling A the band lay beyond it (the
case c-tap-fallband of the project's issue tracker), and the report gave
those rows no step in the band.  The search assumes that Q 1 ns after the
edge moves one way as S grows, and fails where the grid's first step does not
read the old value or its last the new one; a second band beyond those ends
would not be found.

`tests/test_proof_boundary.py` runs the case c-tap-boundary (the bisection
and the 33 steps at tt and ss, both edges of A, and, where Q 1 ns after the
edge has not reached the old or the new value at an end of the 33, a
bisection of the steps beyond it) with a deck of its own, reproduces the
case's figures, checks every row at its boundary (the steps beside the flip
point and beside each end of the band, or beside the read point where a row
has no band), and runs the product's own deck at the boundary of two rows
(tt and ss, A rising); the case's expectation, no step in the band, is a
listed miss where it fails (tt and ss, both edges).
`tests/test_proof_boundary_fallband.py` runs the 38 steps of the case
c-tap-fallband with the same deck (time steps of at most 2 ps, as the
case's) and checks that the report's four rows give the band it finds, to a
step: at ss -40 C that deck puts the band's ends one step (0.25 ps) earlier
than the report, whose time steps are at most 2 ps only near the edges and
up to 20 ps elsewhere (a run of that deck with the report's steps moved Q at
a step as a shift of S by about 0.2 ps does, on 2026-12-19).

<!-- boundary report: begin (written by `python -m irtick.proofs.boundary`) -->

Made by `.venv/bin/python -m irtick.proofs.boundary` on 2026-12-19 (318 s wall, up to 8 ngspice sessions side by side).  irt_tdctap_1: the klayout-pex 2.5D netlist of the cell drawn from the source; sg13g2_dfrbp_1: the kit's SPICE netlist (not extracted), A into D, RESET_B at VDD.  Q loaded by 23.4 fF (the tap's Y by 1 fF).  CLK high from 3 to 5 ns (the old value), sampling edge at 10 ns, high until 14 ns; A makes one edge S before it; edges of 0.0186 ns 20-80 %.  Flip point: the S at which Q, 3.9 ns after the edge, crosses VDD/2 (bisected to under 1 fs).  Read point: the S at which Q, 1 ns after the edge, crosses VDD/2 (bisected to under 0.01 ps).  Grid: S in steps of 0.25 ps from the flip point, from 16 steps below the lesser of the flip point and the read point to 16 above the greater (widened by 16 where the band reaches an end; its first step must read the old value and its last the new one, 1 ns after the edge); a step is in the band when Q, 1 ns after the edge, lies between 10% and 90% of VDD.  The search assumes that Q 1 ns after the edge moves one way as S grows.  Line step: A to Y of a tap whose Y drives a second tap's A, 50 % to 50 %, in a run of its own at the middle step; band / step is the share of edges, arriving at random against the clock, that leave one tap of such a line in the band, with the band taken as the steps in it times 0.25 ps (the span runs from the first to the last of them, so one step in the band has a span of 0).  Second stage (irt_tdctap_1 at BIAS 0.70 V): the in-band steps again, the tap's Q into the D of a kit sg13g2_dfrbp_1 on the same CLK, whose next rising edge is at 15 ns; the kit flop's Q read 1 ns after it.

| point | flop | BIAS (V) | A | flip point S (ns) | read point (ps from the flip point) | steps in band | first in band (ps from the flip point) | last in band (ps) | band span (ps) | Q in band (V) | line step A to Y (ps) | band / step (%) | in band after a kit flop on the next edge |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V -40 C | irt_tdctap_1 | 0.70 | rise | 0.4582649 | +1.23 | 13 of 38 | -0.25 | +2.75 | 3.00 | 0.165 to 1.065 | 437.1 | 0.74 | 0 |
| tt 1.20 V -40 C | irt_tdctap_1 | 0.70 | fall | 0.1112894 | +2.81 | 3 of 45 | +2.50 | +3.00 | 0.50 | 0.243 to 1.040 | 71.7 | 1.05 | 0 |
| tt 1.20 V 25 C | irt_tdctap_1 | 0.70 | rise | 0.3595110 | +0.99 | 12 of 37 | -0.50 | +2.25 | 2.75 | 0.133 to 1.029 | 348.1 | 0.86 | 0 |
| tt 1.20 V 25 C | irt_tdctap_1 | VDD | rise | 0.0932099 | +0.68 | 8 of 36 | -0.25 | +1.50 | 1.75 | 0.160 to 1.010 | 100.5 | 1.99 | - |
| tt 1.20 V 25 C | sg13g2_dfrbp_1 | - | rise | 0.0939537 | -0.00 | 0 of 34 | - | - | 0.00 | - | - | - | - |
| tt 1.20 V 25 C | irt_tdctap_1 | 0.70 | fall | 0.1111871 | +3.15 | 3 of 46 | +2.75 | +3.25 | 0.50 | 0.435 to 1.077 | 72.9 | 1.03 | 0 |
| tt 1.20 V 25 C | irt_tdctap_1 | VDD | fall | 0.1106435 | +3.16 | 2 of 46 | +3.00 | +3.25 | 0.25 | 0.449 to 0.831 | 72.8 | 0.69 | - |
| tt 1.20 V 25 C | sg13g2_dfrbp_1 | - | fall | 0.0980965 | -0.00 | 0 of 34 | - | - | 0.00 | - | - | - | - |
| tt 1.20 V 125 C | irt_tdctap_1 | 0.70 | rise | 0.2759570 | +0.85 | 13 of 37 | -0.75 | +2.25 | 3.00 | 0.134 to 1.057 | 273.0 | 1.19 | 0 |
| tt 1.20 V 125 C | irt_tdctap_1 | 0.70 | fall | 0.1083504 | +3.96 | 4 of 49 | +3.50 | +4.25 | 0.75 | 0.253 to 1.044 | 74.2 | 1.35 | 0 |
| ss 1.08 V -40 C | irt_tdctap_1 | 0.70 | rise | 0.8305935 | +6.41 | 37 of 75 | +1.50 | +10.50 | 9.00 | 0.118 to 0.970 | 776.8 | 1.19 | 0 |
| ss 1.08 V -40 C | irt_tdctap_1 | 0.70 | fall | 0.1800348 | +5.62 | 6 of 56 | +5.00 | +6.25 | 1.25 | 0.173 to 0.910 | 110.8 | 1.35 | 0 |
| ss 1.08 V 25 C | irt_tdctap_1 | 0.70 | rise | 0.6193441 | +4.60 | 32 of 52 | +0.25 | +8.00 | 7.75 | 0.109 to 0.951 | 587.6 | 1.36 | 0 |
| ss 1.08 V 25 C | irt_tdctap_1 | 0.70 | fall | 0.1784147 | +6.05 | 7 of 58 | +5.25 | +6.75 | 1.50 | 0.175 to 0.956 | 111.5 | 1.57 | 0 |
| ss 1.08 V 125 C | irt_tdctap_1 | 0.70 | rise | 0.4314357 | +3.12 | 29 of 46 | -0.50 | +6.50 | 7.00 | 0.113 to 0.971 | 419.0 | 1.73 | 0 |
| ss 1.08 V 125 C | irt_tdctap_1 | VDD | rise | 0.1520962 | +2.42 | 22 of 43 | -0.25 | +5.00 | 5.25 | 0.125 to 0.971 | 159.2 | 3.46 | - |
| ss 1.08 V 125 C | sg13g2_dfrbp_1 | - | rise | 0.1606427 | +0.09 | 1 of 34 | +0.25 | +0.25 | 0.00 | 0.924 to 0.924 | - | - | - |
| ss 1.08 V 125 C | irt_tdctap_1 | 0.70 | fall | 0.1696092 | +6.69 | 9 of 60 | +5.75 | +7.75 | 2.00 | 0.114 to 0.956 | 110.0 | 2.05 | 0 |
| ss 1.08 V 125 C | irt_tdctap_1 | VDD | fall | 0.1690828 | +6.69 | 9 of 60 | +5.75 | +7.75 | 2.00 | 0.113 to 0.957 | 109.9 | 2.05 | - |
| ss 1.08 V 125 C | sg13g2_dfrbp_1 | - | fall | 0.1572074 | +0.08 | 0 of 34 | - | - | 0.00 | - | - | - | - |
| ff 1.32 V -40 C | irt_tdctap_1 | 0.70 | rise | 0.2763404 | +0.32 | 7 of 35 | -0.50 | +1.00 | 1.50 | 0.150 to 1.147 | 269.2 | 0.65 | 0 |
| ff 1.32 V -40 C | irt_tdctap_1 | 0.70 | fall | 0.0744394 | +1.84 | 1 of 41 | +1.75 | +1.75 | 0.00 | 0.929 to 0.929 | 50.0 | 0.50 | 0 |
| ff 1.32 V 25 C | irt_tdctap_1 | 0.70 | rise | 0.2305397 | +0.29 | 7 of 35 | -0.50 | +1.00 | 1.50 | 0.176 to 1.152 | 227.8 | 0.77 | 0 |
| ff 1.32 V 25 C | irt_tdctap_1 | 0.70 | fall | 0.0746118 | +2.16 | 2 of 42 | +2.00 | +2.25 | 0.25 | 0.389 to 1.050 | 51.3 | 0.98 | 0 |
| ff 1.32 V 125 C | irt_tdctap_1 | 0.70 | rise | 0.1931783 | +0.46 | 10 of 35 | -0.75 | +1.50 | 2.25 | 0.152 to 1.183 | 194.4 | 1.29 | 0 |
| ff 1.32 V 125 C | irt_tdctap_1 | 0.70 | fall | 0.0732564 | +3.02 | 3 of 46 | +2.75 | +3.25 | 0.50 | 0.200 to 1.103 | 53.3 | 1.41 | 0 |

<!-- boundary report: end -->

<!-- costs:begin -->
Area, clock load, input load and leakage of the tap against the kit tap, read from the committed LEF and Liberty of irt_tdctap_1 (BIAS 0.70 V) and the kit's LEF and Liberty of the same corner (`src/irtick/proofs/tapcosts.py`; irt_tdctap_1's CLK load is the mean of its rise and fall capacitance, each the greatest over the states of A and the stored Q, whose figures a note of the Liberty cell lists; `tests/test_proof_tapcosts.py` checks that these tables equal what the files give); the flop's CLK to Q at CLK slew 0.0966 ns and Q load 0.0234 pF, its least CLK pulses at CLK slew 0.0186 ns:

| corner | | area (um2) | CLK load (fF) | A load (fF) | leakage (pW) |
|---|---|---|---|---|---|
| tt | irt_tdctap_1 | 32.66 | 7.79 | 4.41 | 6090.9 |
| tt | sg13g2_buf_1 + sg13g2_dfrbp_1 | 59.88 | 2.80 | 2.26 | 677.3 |
| tt | ratio irtick / kit | 0.55 | 2.79 | 1.95 | 8.99 |
| ss | irt_tdctap_1 | 32.66 | 7.52 | 4.27 | 9558.3 |
| ss | sg13g2_buf_1 + sg13g2_dfrbp_1 | 59.88 | 2.61 | 2.12 | 3165.4 |
| ss | ratio irtick / kit | 0.55 | 2.88 | 2.02 | 3.02 |

| corner | | CLK to Q rise / fall (ps) | least CLK pulse high / low (ps) |
|---|---|---|---|
| tt | irt_tdctap_1 | 171.4 / 200.1 | 66.9 / 35.3 |
| tt | sg13g2_dfrbp_1 | 286.6 / 261.6 | 111.8 / 131.1 |
| ss | irt_tdctap_1 | 256.6 / 306.0 | 104.1 / 47.8 |
| ss | sg13g2_dfrbp_1 | 429.1 / 398.3 | 175.9 / 214.4 |
<!-- costs:end -->

<!-- liberty:begin -->
## Liberty

`lib/irt_tdctap_1_tt_1p20V_25C.lib` and `lib/irt_tdctap_1_ss_1p08V_125C.lib`,
written on 2026-12-17 (16:53 to 16:57 UTC) by `irtick char irt_tdctap_1 --out DIR`
(both corners, then copied into `lib/`) on the klayout-pex 2.5D extraction, one
ngspice session per corner.  BIAS is 0.70 V only (`LIBERTY_BIASES` in
`src/irtick/char/liberty_run.py`), held by an ideal source; the stage is
irt_dly_1's, whose Liberty at the second bias point shows how BIAS moves that
delay.  0.70 V is not the BIAS that irt_rbias holds at either corner
(docs/irt_rbias.md, "Closed loop": 0.6238 V at tt 1.20 V 25 C, 0.5696 V at
ss 1.08 V 125 C), and there A to Y (most of all its rising edge) and the
setup and hold on A for a rising A lie outside the specification's arc limit
of these entries: the next section, "At the BIAS
irt_rbias holds", gives every figure there at one point of its table.  A
block whose BIAS comes from irt_rbias, as `irtick block`'s does, is timed with
these files at a BIAS it does not have.

On 2026-12-18 the tap's two files were written again, by `irtick char --corner
tt,ss irt_tdctap_1 --out DIR` (562 s wall, 1054 s of CPU with the extraction,
this machine; the tt session ran 551 s and the ss session 507 s), then copied
into `lib/`, when the setup, hold and pulse-width trials began to judge Q over
the whole clock phase after the sampling edge and each hold was bisected from
both values stored before the edge (the case c-tap-lateflip of the project's
issue tracker: a falling A that met the hold was still stored, 1 to 10 ns
after the edge).  Against the files before, only these changed: every entry
of hold_rising's fall_constraint came out later: by 5 to 8 ps (tt) and 10 to
14 ps (ss) at CLK slew 0.0186 ns, by 25 ps (tt) and 35 to 37 ps (ss) at CLK
slew 0.3294 ns (tt, first A slew: -0.1137, -0.1458, -0.1528 ns became -0.1085,
-0.1299, -0.1281 ns; ss: -0.1747, -0.2220, -0.2471 ns became -0.1644, -0.1995,
-0.2117 ns), the low pulse widths by under 1 ps (the bisection's step is
0.31 ps), and the comment and notes; every other table, pin and leakage entry
came out the same.  Earlier, on 2026-12-18, every committed file was written again, by `irtick char --corner tt,ss irt_tdctap_1 irt_dly_1 irt_dly_2 irt_sati_1 --out DIR` (3 min wall, this machine, 8 cores), then copied into `lib/`, when each pin capacitance measured in more than one state became the greatest over the states, each state's figure in a note of the cell (`src/irtick/char/pincap.py`).  Against the files before, only that changed: the CLK capacitances (rise 6.53 to 7.77 fF and fall 5.94 to 7.82 fF at tt; 6.23 to 7.63 and 5.66 to 7.41 fF at ss), Y's own capacitance (the greater of A low and A high instead of their mean), the comment line and the notes; every table, leakage and area entry came out the same (BIAS capacitances within 1e-8 pF: A low and A high give the same figure).  The rules are in the docstring of
`src/irtick/char/seqchar.py`; in short:

- **ff group**: `ff (IQ, IQN) { clocked_on : "CLK"; next_state : "A"; }`, Q's
  function `IQ`.  The flop samples D, the output of the stage A->N1 and the
  inverter N1->D; A to D does not invert, and D is internal, so next_state
  names A, the pin the user drives.
- **setup_rising and hold_rising sit on A** for the same reason: Liberty cannot
  name D, and the stage delay A->D lies inside each constraint (which is why
  setup on A is several tenths of a ns and hold on A is negative: D follows A
  only after the starved stage).  rise_constraint is for A rising,
  fall_constraint for A falling.  Each entry is the least passing separation
  (A 50% to CLK 50%, or CLK to A for hold) found by a bisection of 13 steps
  between -0.5 and 2.0 ns (setup) or -2.0 and 0.5 ns (hold), 0.31 ps apart at
  the end.  CLK stays high for 20 ns after the measured edge, the longest
  clock phase the cell allows (`LONGEST_PHASE_NS`), and a trial passes when Q
  lies within 10% of the stored value's rail over the whole window from 1 ns
  after the clock edge to 1 ns after CLK falls (its least value for a stored
  1, its greatest for a stored 0) and, where Q changes at the edge, its CLK->Q
  delay is at most that of the trial at the upper bound plus 10% of it, or
  plus 10 ps where 10% is less.  The whole window, not one read 1 ns after
  the edge: the flop does not regenerate, and an A edge that reaches D as
  CLK rises can leave X1 part-way up, so that X2 discharges slowly and Q
  changes 1 to 20 ns after the edge (the case c-tap-lateflip).  Each hold is
  bisected twice, after a first clock pulse that stores the opposite value
  (Q changes at the edge) and after one that stores the same value (Q keeps
  it, as in that case), and the greater (the later limit) is written; both
  tables are in a note of the cell.  For a rising A the first is the later
  (by 35 to 61 ps at tt, 50 to 83 ps at ss), for a falling A the second (by
  0.3 to 5.1 ps at tt, 0.6 to 5.8 ps at ss).  The upper
  bound must pass and the lower bound fail, or the characterisation fails.
- **min_pulse_width on CLK** (timing_type min_pulse_width, related_pin CLK;
  rise_constraint the high pulse, fall_constraint the low pulse, as OpenSTA
  reads them): the least 50%-to-50% width that still stores the new value
  (Q within 10% of its rail from 1 ns after the widest pulse tried to the end
  of the 20 ns phase after the pulse), by a bisection
  of 12 steps between 0.02 and 1.3 ns, for new value 0 and new value 1; the
  greater of the two is written.  A pulse narrower than the clock ramp is a
  triangle with the ramp's slope.
- **CLK->Q** (rising_edge): cell_rise/cell_fall/rise_transition/fall_transition
  over CLK slew x Q load; **A->Y** as the other cells.
- **Pin capacitances**: A and CLK from the charge of a full swing (rise and fall),
  BIAS and Y's own capacitance small-signal at 1 MHz, each measured in every
  state of the other inputs and the stored Q, and the greatest written, with
  each state's figure in a note of the cell (`src/irtick/char/pincap.py`):
  A with CLK low and high; CLK over each rising edge in each state of A and
  the value stored before it, and over each falling edge in each state of A
  and Q (two runs at the first CLK slew and load, A moving only while CLK is
  steady, 2 ns before the measured edge); BIAS and Y in each state of A and
  CLK.  CLK's load depends most on A: at tt the rising edge draws 7.77 fF
  with A and Q low and 5.78 fF with both high (the notes of the committed
  files).  `capacitance` is the mean of the written rise and fall figures.
- **Leakage** in each of the eight states of A, CLK and the stored Q (`when`),
  the mean current from VDD over 2 ns starting 3 ns after A's last edge;
  cell_leakage_power is the mean of the eight.  The flop is dynamic: in some
  states a floating node sits part-way (X2 near 0.96 V with CLK high and A
  moved after the edge, in a trial on the schematic), and the leakage there is
  tens of times that of irt_dly_1.

Table sizes (the cost): A->Y 7x7 (the kit's grid of drive 1); CLK->Q 4x7, CLK
slews 0.0186, 0.0966, 0.174, 0.3294 ns; setup and hold 3x3, A slews 0.0186,
0.6408, 2.5074 ns x CLK slews 0.0186, 0.174, 0.3294 ns; min_pulse_width 3
(CLK slews 0.0186, 0.174, 0.3294 ns).  CLK's max_transition is 0.3294 ns: in a
trial of the whole 7-slew grid on the schematic written as source (devices of the
CDL, a few made-up node capacitances, no extraction), Q changed on a slow
falling clock edge at a CLK slew of 2.5074 ns, and at 0.6408 ns a low pulse of
0.02 ns (the bisection's lower bound) still stored the new value, so those
slews are left out.  One session per corner: 98 table transients, 66
bisections of 14 or 15 transients (18 of them the holds after the same stored
value, since 2026-12-18), 8 leakage transients and (since 2026-12-18) 3
pin-charge transients; each bisection transient runs through its 20 ns
phase.  On the extraction, on 2026-12-18, the tt session ran 551 s and the ss
session 507 s (single-threaded, side by side; the whole command 1054 s of CPU
with the extraction; before the whole-phase rule, 574 s).

OpenSTA 3.1.0 (`libcheck.sta_read` with `SEQUENTIAL_ARCS`) reads both files with
no Warning or Error and reports the arcs CLK->A setup, CLK->A hold, CLK->CLK
width, CLK->Q Reg Clk to Q and A->Y combinational.

Figures at the re-simulated points (`tests/test_char_seq.py`; the independent
deck is `tests/seq_indep.py`: PULSE sources, `meas when` crossings, its own
runner), Liberty against the independent simulation, ns.  The simulated
figures below are those of the run of 2026-12-17 at 17:03 UTC (`pytest -n 3
--dist loadgroup tests/test_char_seq.py`), when the independent deck still
bisected setup, hold and the pulse widths (14 steps).  Since the CI work of
2026-12-17 evening it no longer bisects: each of those entries is simulated at
the entry plus and minus the limit below (one run on each side per corner, all
copies in the run; each stored pulse-width value also 10 fs under the lower
side), which shows that the independent value lies within the limit of the
entry; half, twice, the other edge and the table's extremes are judged against
the interval those runs establish.  The A->Y, CLK->Q, capacitance and leakage
figures are still measured directly.  Since 2026-12-18 the independent copies
judge Q over the whole 20 ns phase as the product does (each hold from both
stored values, the greater judged), and the Liberty columns below are the
files written that day; the simulated setup, hold and pulse-width figures
are still those of 2026-12-17, made under the earlier rule (one read of Q
1 ns after the edge).  That rule's hold of a falling A is not the present
entry's figure: for it the simulated column gives the interval that the
boundary runs of `pytest -n 6 tests/test_char_seq.py` (2026-12-18) put it
in, within the limit of the entry on either side.

| figure | point | tt Liberty | tt simulated | ss Liberty | ss simulated |
|---|---|---|---|---|---|
| A->Y cell rise | A slew 2.5074, Y load 0.001 pF | 0.6770 | 0.6770 | 0.8123 | 0.8124 |
| A->Y cell fall | A slew 2.5074, Y load 0.001 pF | 0.2694 | 0.2695 | 0.4578 | 0.4579 |
| A->Y rise_transition | A slew 2.5074, Y load 0.001 pF | 0.1252 | 0.1246 | 0.1564 | 0.1559 |
| A->Y fall_transition | A slew 2.5074, Y load 0.001 pF | 0.0876 | 0.0872 | 0.1114 | 0.1111 |
| CLK->Q cell rise | CLK slew 0.0966, Q load 0.001 pF | 0.1043 | 0.1052 | 0.1511 | 0.1523 |
| CLK->Q cell fall | CLK slew 0.0966, Q load 0.001 pF | 0.1376 | 0.1382 | 0.2025 | 0.2037 |
| CLK->Q rise_transition | CLK slew 0.0966, Q load 0.001 pF | 0.0229 | 0.0232 | 0.0362 | 0.0365 |
| CLK->Q fall_transition | CLK slew 0.0966, Q load 0.001 pF | 0.0162 | 0.0166 | 0.0262 | 0.0264 |
| setup rise | A slew 0.6408, CLK slew 0.0186 | 0.4854 | 0.4855 | 0.5986 | 0.5985 |
| setup fall | A slew 0.6408, CLK slew 0.0186 | 0.2797 | 0.2794 | 0.4024 | 0.4022 |
| hold rise | A slew 0.6408, CLK slew 0.0186 | -0.4164 | -0.4168 | -0.4991 | -0.4997 |
| hold fall | A slew 0.6408, CLK slew 0.0186 | -0.2553 | -0.2681 to -0.2425 | -0.3649 | -0.3832 to -0.3467 |
| min_pulse_width high | CLK slew 0.174 (greater of new 0, 1) | 0.1497 | 0.1503 | 0.2053 | 0.2084 |
| min_pulse_width low | CLK slew 0.174 (greater of new 0, 1) | 0.0975 | 0.0972 | 0.1434 | 0.1448 |
| min_pulse_width high_0 (one new value) | | | 0.1503 | | 0.2084 |
| min_pulse_width high_1 (one new value) | | | 0.1364 | | 0.1989 |
| min_pulse_width low_0 (one new value) | | | 0.0626 | | 0.1160 |
| min_pulse_width low_1 (one new value) | | | 0.0972 | | 0.1448 |
| min_pulse_width high_0 at CLK slew 0.3294 (one new value) | | | 0.2018 | | 0.2817 |
| min_pulse_width high_1 at CLK slew 0.3294 (one new value) | | | 0.1718 | | 0.2672 |

The limit is the specification's: 5% or 2 ps, whichever is larger, for every
time above; pin capacitances within 10% and leakage within 5% (as the other
cells).  At each point a factor of 2, a swapped edge (rise for fall, high for
low), setup for hold and the table's greatest entry (and least delay or
constraint) fail; `tests/test_char_seq.py` asserts each at both corners.  The
cases it cannot tell: the high pulse at ss, where the widths of the two
stored values lie within the limit of each other (11 ps apart at 0.3294 ns,
10 ps at 0.174 ns), so a pulse width written as the lesser of the two would
pass there; and the hold of a falling A at tt and ss, whose two bisections
lie 0.3 and 0.6 ps apart at this point (listed misses, UNMET.md).  At tt and
for the low pulse, and for the hold of a rising A, the lesser fails.
`tests/test_char_hold_phase.py` tells the falling A's two holds apart at tt,
first A slew, CLK slew 0.3294 ns, where they lie 5.1 ps apart, with probes of
its own (section "Liberty" above).  The planted patch `tests/cases/char/setup_as_hold.patch` (a copy of
the writer that writes the hold tables into the setup group) fails the setup
entries of this check, while the unpatched copy passes.

Pin capacitances are judged against the independent run's own states (its
own copies: A held low or high or moved while CLK is steady, two clock
pulses, the second measured, at CLK slew 0.0186 ns; A with CLK low and high;
BIAS and Y in each state of A and CLK): each written figure must lie within
10% of the greatest state and not under any state by more than 10%
(`cap_misses` in `tests/test_char_seq.py`).  CLK's states lie further apart
than that, so the least state's figure and the figure of A held high (what
these files carried before 2026-12-18: 6.53 / 5.94 fF at tt) fail; so do the
planted patches `tests/cases/char/clk_cap_a_high.patch` (the A-high figures
written) and `pin_cap_least_state.patch` (the least state written), run from
a copy at tt, while the unpatched copy passes.  CLK by state (fF; Q is the
value stored before the edge), the Liberty notes of the committed files and
the independent run of `pytest tests/test_char_seq.py -k capacitance` on
2026-12-18:

| corner | edge | !A&!Q | !A&Q | A&!Q | A&Q | written |
|---|---|---|---|---|---|---|
| tt | rise, Liberty | 7.767 | 7.523 | 6.511 | 5.777 | 7.767 |
| tt | rise, independent | 7.926 | 7.570 | 6.518 | 5.745 | |
| tt | fall, Liberty | 7.816 | 7.719 | 6.605 | 5.502 | 7.816 |
| tt | fall, independent | 7.879 | 7.725 | 6.611 | 5.687 | |
| ss | rise, Liberty | 7.627 | 7.134 | 6.234 | 5.572 | 7.627 |
| ss | rise, independent | 7.542 | 7.185 | 6.239 | 5.495 | |
| ss | fall, Liberty | 7.407 | 7.293 | 6.329 | 5.428 | 7.407 |
| ss | fall, independent | 7.475 | 7.323 | 6.347 | 5.434 | |

A differs by less than 2% between CLK low and high, BIAS by less than 0.1%
between any states; Y's own capacitance is about 12% higher with A high.
Where the states lie within 10% of each other the independent run cannot
tell the greatest from the least; `tests/test_char_seq_units.py` and
`tests/test_char_inputs.py` give the parser unequal made-up figures in both
orders for each pin and check that the greatest is written.
<!-- liberty:end -->

## At the BIAS irt_rbias holds

The committed Liberty above is made at BIAS 0.70 V from an ideal source.  The
table below gives the tap's figures with BIAS held at the closed-loop BIAS of
irt_rbias at each Liberty corner, beside the committed entries, at the
points where the tests re-simulate the committed files.  The starved stage's
rising edge slows, and the setup and hold on A for a rising A move with it
(the flop samples D, behind the stage); CLK to Q and the least clock pulses
stay within the limit.  `tests/test_proof_heldbias.py`
re-simulates every row at the held BIAS with decks of its own and re-runs the
product's benches at tt.  The rest of each table was not run at the held BIAS.

<!-- heldbias report: begin (written by `python -m irtick.proofs.heldbias`) -->

Made by `.venv/bin/python -m irtick.proofs.heldbias` on 2026-12-18 (100 s wall for all 4 cells, up to 8 ngspice sessions side by side).  irt_tdctap_1: the klayout-pex 2.5D netlist of the cell drawn from the source, BIAS held by an ideal source at the closed-loop BIAS of irt_rbias at the corner's DC point (docs/irt_rbias.md, "Closed loop"), the product's characterisation benches at one point of each table (the rules of the section "Liberty" above), the pin capacitances and the mean leakage as the Liberty writes them.  Beside each, the committed Liberty's entry at BIAS 0.70 V at the same point.  Arc limit: 5 % of the entry or 2 ps, whichever is larger (libcheck.arc_ok, the specification's limit for an arc); outside it, the entry does not describe the cell at the held BIAS.  Nothing else of the tables was run at the held BIAS.

| corner | BIAS held (V) | figure | point | Liberty, BIAS 0.70 V | at BIAS held | held / Liberty | held - Liberty | change / arc limit | outside the arc limit |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.6238 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.6770 | 0.9398 | 1.39 | +0.2629 | 7.77 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.2694 | 0.2485 | 0.92 | -0.0209 | 1.56 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.1252 | 0.1823 | 1.46 | +0.0572 | 9.14 | yes |
| tt 1.20 V 25 C | 0.6238 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.0876 | 0.0903 | 1.03 | +0.0027 | 0.62 | no |
| tt 1.20 V 25 C | 0.6238 | CLK->Q cell_rise (ns) | CLK 0.0966 ns, Q 1 fF | 0.1043 | 0.1043 | 1.00 | +0.0000 | 0.00 | no |
| tt 1.20 V 25 C | 0.6238 | CLK->Q cell_fall (ns) | CLK 0.0966 ns, Q 1 fF | 0.1376 | 0.1376 | 1.00 | -0.0000 | 0.00 | no |
| tt 1.20 V 25 C | 0.6238 | CLK->Q rise_transition (ns) | CLK 0.0966 ns, Q 1 fF | 0.0229 | 0.0228 | 1.00 | -0.0001 | 0.04 | no |
| tt 1.20 V 25 C | 0.6238 | CLK->Q fall_transition (ns) | CLK 0.0966 ns, Q 1 fF | 0.0162 | 0.0163 | 1.00 | +0.0000 | 0.01 | no |
| tt 1.20 V 25 C | 0.6238 | setup_rising on A, A rising (ns) | A 0.6408 ns, CLK 0.0186 ns | 0.4854 | 0.7439 | 1.53 | +0.2585 | 10.65 | yes |
| tt 1.20 V 25 C | 0.6238 | setup_rising on A, A falling (ns) | A 0.6408 ns, CLK 0.0186 ns | 0.2797 | 0.2788 | 1.00 | -0.0009 | 0.07 | no |
| tt 1.20 V 25 C | 0.6238 | hold_rising on A, A rising (ns) | A 0.6408 ns, CLK 0.0186 ns | -0.4164 | -0.6588 | 1.58 | -0.2423 | 11.64 | yes |
| tt 1.20 V 25 C | 0.6238 | hold_rising on A, A falling (ns) | A 0.6408 ns, CLK 0.0186 ns | -0.2553 | -0.2544 | 1.00 | +0.0009 | 0.07 | no |
| tt 1.20 V 25 C | 0.6238 | min_pulse_width of CLK, high (ns) | CLK 0.174 ns | 0.1497 | 0.1497 | 1.00 | +0.0000 | 0.00 | no |
| tt 1.20 V 25 C | 0.6238 | min_pulse_width of CLK, low (ns) | CLK 0.174 ns | 0.0975 | 0.0969 | 0.99 | -0.0006 | 0.13 | no |
| tt 1.20 V 25 C | 0.6238 | min_pulse_width of CLK, high (ns) | CLK 0.3294 ns | 0.2009 | 0.2009 | 1.00 | -0.0000 | 0.00 | no |
| tt 1.20 V 25 C | 0.6238 | A rise_capacitance (fF) | - | 4.384 | 4.378 | 1.00 | -0.006 | - | - |
| tt 1.20 V 25 C | 0.6238 | A fall_capacitance (fF) | - | 4.431 | 4.430 | 1.00 | -0.001 | - | - |
| tt 1.20 V 25 C | 0.6238 | CLK rise_capacitance (fF) | - | 7.767 | 7.767 | 1.00 | -0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | CLK fall_capacitance (fF) | - | 7.816 | 7.816 | 1.00 | +0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | BIAS capacitance (fF) | - | 2.241 | 2.208 | 0.99 | -0.034 | - | - |
| tt 1.20 V 25 C | 0.6238 | Y own capacitance (fF) | - | 2.325 | 2.325 | 1.00 | +0.000 | - | - |
| tt 1.20 V 25 C | 0.6238 | cell_leakage_power (pW) | - | 6090.9 | 6141.7 | 1.01 | +50.8 | - | - |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_rise (ns) | A 2.5074 ns, Y 1 fF | 0.8123 | 1.4287 | 1.76 | +0.6163 | 15.17 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y cell_fall (ns) | A 2.5074 ns, Y 1 fF | 0.4578 | 0.4408 | 0.96 | -0.0170 | 0.74 | no |
| ss 1.08 V 125 C | 0.5696 | A->Y rise_transition (ns) | A 2.5074 ns, Y 1 fF | 0.1564 | 0.3083 | 1.97 | +0.1519 | 19.42 | yes |
| ss 1.08 V 125 C | 0.5696 | A->Y fall_transition (ns) | A 2.5074 ns, Y 1 fF | 0.1114 | 0.1141 | 1.02 | +0.0027 | 0.49 | no |
| ss 1.08 V 125 C | 0.5696 | CLK->Q cell_rise (ns) | CLK 0.0966 ns, Q 1 fF | 0.1511 | 0.1511 | 1.00 | +0.0000 | 0.00 | no |
| ss 1.08 V 125 C | 0.5696 | CLK->Q cell_fall (ns) | CLK 0.0966 ns, Q 1 fF | 0.2025 | 0.2025 | 1.00 | -0.0000 | 0.00 | no |
| ss 1.08 V 125 C | 0.5696 | CLK->Q rise_transition (ns) | CLK 0.0966 ns, Q 1 fF | 0.0362 | 0.0362 | 1.00 | +0.0000 | 0.00 | no |
| ss 1.08 V 125 C | 0.5696 | CLK->Q fall_transition (ns) | CLK 0.0966 ns, Q 1 fF | 0.0262 | 0.0263 | 1.00 | +0.0000 | 0.01 | no |
| ss 1.08 V 125 C | 0.5696 | setup_rising on A, A rising (ns) | A 0.6408 ns, CLK 0.0186 ns | 0.5986 | 1.2539 | 2.09 | +0.6552 | 21.89 | yes |
| ss 1.08 V 125 C | 0.5696 | setup_rising on A, A falling (ns) | A 0.6408 ns, CLK 0.0186 ns | 0.4024 | 0.4030 | 1.00 | +0.0006 | 0.03 | no |
| ss 1.08 V 125 C | 0.5696 | hold_rising on A, A rising (ns) | A 0.6408 ns, CLK 0.0186 ns | -0.4991 | -1.1074 | 2.22 | -0.6082 | 24.37 | yes |
| ss 1.08 V 125 C | 0.5696 | hold_rising on A, A falling (ns) | A 0.6408 ns, CLK 0.0186 ns | -0.3649 | -0.3655 | 1.00 | -0.0006 | 0.03 | no |
| ss 1.08 V 125 C | 0.5696 | min_pulse_width of CLK, high (ns) | CLK 0.174 ns | 0.2053 | 0.2053 | 1.00 | +0.0000 | 0.00 | no |
| ss 1.08 V 125 C | 0.5696 | min_pulse_width of CLK, low (ns) | CLK 0.174 ns | 0.1434 | 0.1425 | 0.99 | -0.0009 | 0.13 | no |
| ss 1.08 V 125 C | 0.5696 | min_pulse_width of CLK, high (ns) | CLK 0.3294 ns | 0.2781 | 0.2781 | 1.00 | +0.0000 | 0.00 | no |
| ss 1.08 V 125 C | 0.5696 | A rise_capacitance (fF) | - | 4.315 | 4.259 | 0.99 | -0.056 | - | - |
| ss 1.08 V 125 C | 0.5696 | A fall_capacitance (fF) | - | 4.232 | 4.242 | 1.00 | +0.010 | - | - |
| ss 1.08 V 125 C | 0.5696 | CLK rise_capacitance (fF) | - | 7.627 | 7.627 | 1.00 | +0.000 | - | - |
| ss 1.08 V 125 C | 0.5696 | CLK fall_capacitance (fF) | - | 7.407 | 7.407 | 1.00 | +0.000 | - | - |
| ss 1.08 V 125 C | 0.5696 | BIAS capacitance (fF) | - | 2.179 | 2.105 | 0.97 | -0.074 | - | - |
| ss 1.08 V 125 C | 0.5696 | Y own capacitance (fF) | - | 2.391 | 2.391 | 1.00 | +0.000 | - | - |
| ss 1.08 V 125 C | 0.5696 | cell_leakage_power (pW) | - | 9558.3 | 10105.2 | 1.06 | +546.9 | - | - |

<!-- heldbias report: end -->

## Verilog model

`irtick build irt_tdctap_1` writes `build/irt_tdctap_1.v`: Y follows A (`buf`),
the path delays A->Y and CLK->Q are the tt Liberty's at its reference point
(as the other cells), and the flop stores what the cell's flop stores when A
moves near the clock edge.  The cell's flop samples D, which follows A only
after the starved stage, so A's capture window lies before the rising edge of
CLK (a negative hold).  At each rising edge of CLK the model looks back over
A's last four edges, newest first: an edge less than -HOLD before the clock
edge takes no part (the old value stays, as in the cell); an edge inside the
window (between -HOLD and SETUP before the clock edge) stores x; the first
edge at least SETUP before the clock edge gives the value stored.  The window
is four module parameters, one setup and one hold for a rising and for a
falling A, from the setup_rising and hold_rising tables of
`lib/irt_tdctap_1_tt_1p20V_25C.lib` at their first entry, the fastest A and
CLK edges of the grid (0.0186 ns):

| parameter | tt (written) | ss (`lib/irt_tdctap_1_ss_1p08V_125C.lib`, same entry) |
|---|---|---|
| SETUP_RISE | 0.3911 | 0.4784 |
| HOLD_RISE | -0.3240 | -0.3804 |
| SETUP_FALL | 0.1311 | 0.2010 |
| HOLD_FALL | -0.1085 | -0.1644 |

`tests/test_char_verilog.py` checks the written parameters against the tt
file's entries (a changed figure, setup rise and fall exchanged, a hold of the
wrong sign, the ss file, a missing or repeated parameter each fail).

### Against the extracted cell

`tests/test_functional_window.py` runs the extracted cell (klayout-pex 2.5D,
BIAS 0.70 V, Q loaded by 0.0234 pF, Y by 1 fF) at tt 1.20 V 25 C and ss
1.08 V 125 C in a deck of its own, and the model under iverilog.  Each trial:
Q first stores the old value, A makes its edges OFFSET ns before the sampling
edge of CLK (edges of 0.0186 ns 20-80 %), Q is read 2 ns after it.  The
trials: the ten of the case c-tap-model of the project's issue tracker
(`tests/fixtures/c-tap-model/`, with the case's own testbench); 10 ps past each
end of the tt window and of the ss window, each edge of A; and two trials of
two A edges (one 0.6 ns before the clock edge, the other 0.05 ns before it).
The cell columns are the deck of `pytest tests/test_functional_window.py`
(Q read 1 above 90 % of VDD, 0 below 10 %); the model columns are that
module's testbench on the same trials (its `run_model`, called outside
pytest) with the written model, and with its parameters set to the ss file's
figures by `defparam`; both run again on 2026-12-18 after the tap's Liberty
was written again (the hold of a falling A moved later, section "Liberty"),
which moved the two trials beside the falling A's hold limits (0.104 to
0.099 ns at tt, 0.165 to 0.154 ns at ss) and changed no entry.  The x entries
lie inside a window; the tests assert no row whose model entry is x.

| A's edges (ns before CLK) | cell tt | cell ss | model | model, ss figures |
|---|---|---|---|---|
| rise 0.050, 0.100, 0.200 (case) | 0 | 0 | 0 | 0 |
| rise 0.314 (tt hold limit - 10 ps) | 0 | 0 | 0 | 0 |
| rise 0.370 (ss hold limit - 10 ps) | 1 | 0 | x | 0 |
| rise 0.401 (tt setup limit + 10 ps) | 1 | 0 | 1 | x |
| rise 0.488 (ss setup limit + 10 ps) | 1 | 1 | 1 | 1 |
| rise 0.600, 2.000 (case) | 1 | 1 | 1 | 1 |
| fall 0.050, 0.100 (case) | 1 | 1 | 1 | 1 |
| fall 0.099 (tt hold limit - 10 ps) | 1 | 1 | 1 | 1 |
| fall 0.141 (tt setup limit + 10 ps) | 0 | 1 | 0 | 1 |
| fall 0.154 (ss hold limit - 10 ps) | 0 | 1 | 0 | 1 |
| fall 0.200 (case) | 0 | 0 | 0 | x |
| fall 0.211 (ss setup limit + 10 ps) | 0 | 0 | 0 | 0 |
| fall 0.600, 2.000 (case) | 0 | 0 | 0 | 0 |
| rise 0.600 then fall 0.050 | 1 | 1 | 1 | 1 |
| fall 0.600 then rise 0.050 | 0 | 0 | 0 | 0 |

What the tests require: the written model equals the cell at all ten trials
of the case at tt and at ss; at each corner, the model with that corner's
figures equals the cell 10 ps outside that corner's window and on the two
trials of two edges; the written model equals the cell at both corners
outside the union of the two windows; the model stores x inside its window.
Two planted bugs fail the case comparison
(`tests/cases/char/model_window_zero.patch`, the old model that stores A's
value at the clock edge, five trials differ;
`tests/cases/char/window_rise_fall_swapped.patch`, which also fails the
parameter check).

### Where the model does not follow the cell

- **At ss with the written (tt) figures**, just after the ss hold limit: a
  falling A 0.131 to 0.164 ns before CLK is stored by the model and not by the
  cell, and a rising A 0.324 to 0.380 ns before CLK gives x where the cell keeps
  the old value (rows 0.370 and 0.154 above).  Listed misses (strict xfail,
  `UNMET.md`).  To simulate at ss, set the four parameters to the ss file's
  figures, as the test does.
- **One point of the window's tables.**  The window moves with A's slew (at tt
  the rising setup is 0.391 ns at an A slew of 0.0186 ns and 0.766 ns at
  2.5074 ns), with the corner and with BIAS (the stage's delay).  The written
  figures hold for fast A and CLK edges at BIAS 0.70 V; with slower edges or
  another BIAS the model errs for A edges near the window, by up to the shift
  of the window in the Liberty tables.  Not checked away from the fastest
  edges and BIAS 0.70 V.
- **No timing checks and no SDF.**  Icarus Verilog does not run `$setuphold`,
  so the window is written as behaviour, and an SDF file annotates the path
  delays but not these parameters.  More than four A edges inside one window
  store x.  The minimum pulse widths of CLK are not modelled.

## Reading the highest clock

The section below is written by `irtick maxclock`.  Read with its figures
(the run that the section names, 2026-12-17 18:05 UTC):

- With BIAS tied to VDD the starved stage is at its fastest and about
  symmetric (A to Y 98 / 70 ps at tt); what limits the tap is then the flop:
  at the first failing period Q has not settled by the end of the cycle.
  Against the kit tap this is the figure the aim of 1.3 is judged on: 2.18 at
  tt and 2.29 at ss.
- At the nominal bias of the Liberty, 0.70 V, the stage's rising edge is slow
  and its falling edge fast (A to Y 352 / 70 ps at tt, 422 / 107 ps at ss:
  only the pull-down is starved).  To centre each bit at Y, A's low pulses
  are shorter than its high pulses by that difference, T - 282 ps at tt, and
  a starved stage does not pass a pulse much shorter than its own delay; so
  at this bias the stage, not the flop, sets the period: 341 ps at tt, 0.94
  of the kit tap's rate (under the aim), and 403 ps at ss (1.31).  A line of
  taps at this bias is a TDC with a 352 ps step for a rising edge, where the
  kit buffer's is 58 ps; BIAS sets that step.

<!-- maxclock:begin -->

## Highest clock after extraction

Command `.venv/bin/irtick maxclock`, run 2026-12-17 18:05 UTC.  Module irtick.proofs.maxclock; every figure below is from that run.  That run searched by the earlier rule: 11 halvings of [50, 2098] ps after checking that the lower bound fails and the upper one passes (resolution 1 ps).  The command now searches as the item 'Search' below says, from brackets taken from the Liberty, and would report periods on a 0.01 ps grid; it was not run again by that rule.  The periods below hold by the boundary check (last paragraphs), run by tests/test_proof_maxclock.py on 2026-12-17 at tt and ss (`irtick maxclock --check` at tt gave the same).

### Definition

- Netlists: irt_tdctap_1 drawn by irtick and extracted as `irtick char` extracts it; the kit tap (sg13g2_buf_1 from A to Y, Y into sg13g2_dfrbp_1's D, RESET_B at VDD): each kit cell extracted on its own from the kit GDS (klayout-pex 2.5D, irtick.signoff.pex.extract) and wired in the deck.
- CLK: ideal clock of period T, 50% duty at VDD/2, linear edges of 20 ps 0-100%.
- BIAS (irt_tdctap_1 only): tied to VDD, where the starved stage is at its fastest, for the tap's highest toggle rate; and at the nominal bias of its Liberty, 0.70 V.  The aim is judged on the first.
- A: data toggling every cycle, edges of 20 ps.  The phase, the same for both taps: each bit is centred on its CLK rising edge at the tap's output Y (Y's 50% crossings fall halfway between CLK rising edges).  Y is the kit flop's D itself, and in irt_tdctap_1 the sibling of the flop's D, both driven from N1 by the same inverter.  So each rising edge of A comes earlier by the tap's A-to-Y delay of a rising edge and each falling edge by that of a falling edge, both measured first with isolated edges (A toggling every 2000 ps, same corner, loads and BIAS; the columns 'A to Y' below).  The stage's delay is the tap's latency and a delay line's resolution; centred at A it would sit inside half a period, and the figure would measure the stage rather than the sampling.  A period at which A's pulses would be shorter than one edge (the rise and fall delays differ by nearly T) has no room for this phase and counts as failing.
- 96 sampled clock edges per trial; Q read at the start of the next CLK rise (T - 10 ps after the edge).
- Loads: Y drives A of a second copy of the same tap on the same CLK; Q, and the second tap's Q and Y, 5 fF each.
- Pass: every read within 10% of VDD of the expected rail (a read on the wrong side of VDD/2 is a wrong bit, one outside the band on the right side a Q not settled in the cycle).
- Search: the bracket starts from the Liberty: its lower bound is twice the longer of the flop's least CLK high and low pulses (min_pulse_width at CLK slew 0.0186 ns; irt_tdctap_1's committed Liberty at BIAS 0.70 V, sg13g2_dfrbp_1's in the kit's Liberty of the corner), below which a 50% duty gives one clock phase less than the Liberty allows; its upper bound is 4 times that.  The lower bound must fail and the upper one pass; if not, the bracket moves at most 2 times (a passing lower bound becomes the upper bound over half of it, a failing upper bound the lower bound under twice it), else the measure fails.  Then 12 halvings; the passing end rounded up and the failing end rounded down to 0.01 ps are the figures below, run again (the one must pass, the other fail) and at most 1 ps apart, else the measure fails.  It assumes one boundary in the bracket.
- One ngspice session (one thread) per trial, the kit's cornerMOSlv.lib section of the corner, reltol 1e-05, time step at most 2 ps.

### Results

| corner | tap | shortest passing T (ps) | first failing T (ps) | highest clock (GHz) | A to Y, rise / fall (ps) | Y before CLK, least (ps) | CLK to Q, longest (ps) |
|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | irt_tdctap_1, BIAS = VDD | 146 | 145 | 6.85 | 98 / 70 | 73 | 108 |
| tt 1.20 V 25 C | irt_tdctap_1, BIAS 0.70 V | 341 | 340 | 2.93 | 352 / 70 | 172 | 203 |
| tt 1.20 V 25 C | kit | 319 | 318 | 3.13 | 58 / 63 | 160 | 275 |
| ss 1.08 V 125 C | irt_tdctap_1, BIAS = VDD | 231 | 230 | 4.33 | 157 / 107 | 115 | 172 |
| ss 1.08 V 125 C | irt_tdctap_1, BIAS 0.70 V | 403 | 402 | 2.48 | 422 / 107 | 205 | 231 |
| ss 1.08 V 125 C | kit | 528 | 527 | 1.89 | 90 / 96 | 264 | 418 |

'A to Y' is the calibration of the phase (isolated edges); the last two columns are read from the waveforms at the shortest passing period (50% crossings).

Brackets the search now starts from, from the committed and the kit's Liberty (ps; the run above searched [50, 2098]): tt irt_tdctap_1, BIAS = VDD [133.75, 535]; tt irt_tdctap_1, BIAS 0.70 V [133.75, 535]; tt kit [262.14, 1048.56]; ss irt_tdctap_1, BIAS = VDD [208.12, 832.48]; ss irt_tdctap_1, BIAS 0.70 V [208.12, 832.48]; ss kit [428.77, 1715.08].

- tt: ratio kit / irt_tdctap_1, BIAS = VDD = 2.18; meets the aim of 1.3.
- tt: ratio kit / irt_tdctap_1, BIAS 0.70 V = 0.94; **does not meet** the aim of 1.3 (reported beside it; the aim is judged on BIAS = VDD).
- ss: ratio kit / irt_tdctap_1, BIAS = VDD = 2.29; meets the aim of 1.3.
- ss: ratio kit / irt_tdctap_1, BIAS 0.70 V = 1.31; meets the aim of 1.3 (reported beside it; the aim is judged on BIAS = VDD).

What limits each:

- irt_tdctap_1, BIAS = VDD at tt: first failure at 145 ps: not settled at cycle 1 (Q 0.125 V); there (clock low 72.5 ps) Y crossed at least 72 ps before each CLK edge, CLK to Q up to 108 ps, against a read 135 ps after the edge.
- irt_tdctap_1, BIAS 0.70 V at tt: first failure at 340 ps: wrong bit at cycle 1 (Q 1.075 V); there (clock low 170 ps) Y crossed at least 171 ps before each CLK edge, Q missed an edge, against a read 330 ps after the edge.
- kit at tt: first failure at 318 ps: not settled at cycle 1 (Q 0.120 V); there (clock low 159 ps) Y crossed at least 159 ps before each CLK edge, Q missed an edge, against a read 308 ps after the edge.
- irt_tdctap_1, BIAS = VDD at ss: first failure at 230 ps: not settled at cycle 3 (Q 0.113 V); there (clock low 115 ps) Y crossed at least 115 ps before each CLK edge, CLK to Q up to 172 ps, against a read 220 ps after the edge.
- irt_tdctap_1, BIAS 0.70 V at ss: first failure at 402 ps: not settled at cycle 1 (Q 0.165 V); there (clock low 201 ps) Y crossed at least 205 ps before each CLK edge, CLK to Q up to 275 ps, against a read 392 ps after the edge.
- kit at ss: first failure at 527 ps: not settled at cycle 16 (Q 0.972 V); there (clock low 263.5 ps) Y crossed at least 264 ps before each CLK edge, CLK to Q up to 420 ps, against a read 517 ps after the edge.

tests/test_proof_maxclock.py (heavy) checks each row at its boundary at tt and ss (irtick.proofs.maxclock.check_boundary, the product's trial and phase calibration, on the taps extracted in the test run): a trial at the shortest passing period must pass, one at the first failing period must fail, and the two must lie at most 1 ps apart; the row irt_tdctap_1, BIAS = VDD at tt moved by its own gap to either side must fail that check.  It also re-simulates each tap at tt in a deck of its own, 2 ps above the shortest passing period (must pass) and 2 ps below the first failing one (must fail).  `.venv/bin/irtick maxclock --check` runs the same check on the page's rows; the full search runs only in `.venv/bin/irtick maxclock`.

Kit LVS of the extracted kit cells against the kit CDL (run_lvs.py, deep mode, verdict from the log and the cross-reference): sg13g2_buf_1 match, sg13g2_dfrbp_1 match.

<!-- maxclock:end -->
