# irt_tdctap_1: a TDC tap

One tap of a time-to-digital converter line: a bias-controlled delay stage from
A to Y (Y is the next tap's A) and a flop that samples the stage on the rising
edge of CLK into Q.  A line of taps abutted on one row shares BIAS through the
template's track; each tap's Q holds whether the edge had passed that tap when
CLK rose.

Ports (the .SUBCKT order of the hand schematic `src/irtick/cells/schematics/irt_tdctap_1.cdl`):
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
(the specification, "Proof for this project").  The kit's sg13g2_dfrbp_1 is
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
  limit the library states is LONGEST_PHASE_NS of `src/irtick/char/dynhold.py`:
  **each clock phase at most 20 ns** (a clock of at least 25 MHz at 50 % duty).
  `tests/test_tdctap_hold.py` simulates the extracted cell at tt, ss and ff,
  each at its supply and 125 C, with phases of 20 ns and the data input
  pulling against the stored bit, and fails unless Q holds; it also shows that
  phases of 200 ns at ff 1.32 V 125 C lose the bit.  Liberty carries no
  longest pulse width, so STA does not check this limit (UNMET.md).
- Area, clock load and leakage against the kit tap: see the table below.
- The hold time on A is positive: once CLK has risen, X1 must not move before
  X2 has evaluated.

<!-- costs:begin -->
<!-- costs:end -->

<!-- liberty:begin -->
<!-- liberty:end -->

<!-- maxclock:begin -->

## Highest clock after extraction

Command `.venv/bin/irtick maxclock`, run 2026-12-17 17:10 UTC.  Module irtick.char.maxclock; every figure below is from that run.

### Definition

- Netlists: irt_tdctap_1 drawn by irtick and extracted as `irtick char` extracts it; the kit tap (sg13g2_buf_1 from A to Y, Y into sg13g2_dfrbp_1's D, RESET_B at VDD): each kit cell extracted on its own from the kit GDS (klayout-pex 2.5D, irtick.signoff.pex.extract) and wired in the deck.
- CLK: ideal clock of period T, 50% duty at VDD/2, linear edges of 20 ps 0-100%.  BIAS 0.7 V (irt_tdctap_1 only).
- A: data toggling every cycle, edges of 20 ps, each bit centred on a CLK rising edge at the tap input A: A's 50% crossings fall halfway between CLK rising edges, for both taps alike.  The phase is set at A, the tap's input, because A is the node the two taps share and the one a delay line drives; centring at the flop's D would move each tap's bit by its own stage delay and leave that delay out of the figure.
- 96 sampled clock edges per trial; Q read at the start of the next CLK rise (T - 10 ps after the edge).
- Loads: Y drives A of a second copy of the same tap on the same CLK; Q, and the second tap's Q and Y, 5 fF each.
- Pass: every read within 10% of VDD of the expected rail (a read on the wrong side of VDD/2 is a wrong bit, one outside the band on the right side a Q not settled in the cycle).
- Bisection: 11 halvings of [50, 2098] ps after checking that the lower bound fails and the upper one passes; resolution 1 ps.  It assumes one boundary between them.
- One ngspice session (one thread) per trial, the kit's cornerMOSlv.lib section of the corner, reltol 1e-05, time step at most 2 ps.

### Results

| corner | tap | shortest passing T (ps) | first failing T (ps) | highest clock (GHz) | A to Y (ps) | Y before CLK, least (ps) | CLK to Q, longest (ps) |
|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | irt_tdctap_1 | 718 | 717 | 1.39 | 352 | 7 | 253 |
| tt 1.20 V 25 C | kit | 409 | 408 | 2.44 | 63 | 142 | 324 |
| ss 1.08 V 125 C | irt_tdctap_1 | 864 | 863 | 1.16 | 422 | 10 | 393 |
| ss 1.08 V 125 C | kit | 657 | 656 | 1.52 | 96 | 233 | 540 |

The last three columns are read from the waveforms at the shortest passing period (50% crossings).

- tt: ratio kit / irt_tdctap_1 = 0.57; **does not meet** the aim of 1.3.
- ss: ratio kit / irt_tdctap_1 = 0.76; **does not meet** the aim of 1.3.

What limits each:

- irt_tdctap_1 at tt: first failure at 717 ps: not settled at cycle 2 (Q 1.053 V); there (clock low 358.5 ps) Y crossed at least 7 ps before each CLK edge, CLK to Q up to 279 ps, against a read 707 ps after the edge; the same period passes with the bit centred at Y (A's edges earlier by the stage delay): the limit is the stage delay A to Y plus the flop's setup inside half a period, not the flop's clocking.
- kit at tt: first failure at 408 ps: not settled at cycle 3 (Q 0.199 V); there (clock low 204 ps) Y crossed at least 141 ps before each CLK edge, Q missed an edge, against a read 398 ps after the edge; the same period passes with the bit centred at Y (A's edges earlier by the stage delay): the limit is the stage delay A to Y plus the flop's setup inside half a period, not the flop's clocking.
- irt_tdctap_1 at ss: first failure at 863 ps: not settled at cycle 2 (Q 0.963 V); there (clock low 431.5 ps) Y crossed at least 9 ps before each CLK edge, CLK to Q up to 415 ps, against a read 853 ps after the edge; the same period passes with the bit centred at Y (A's edges earlier by the stage delay): the limit is the stage delay A to Y plus the flop's setup inside half a period, not the flop's clocking.
- kit at ss: first failure at 656 ps: not settled at cycle 3 (Q 0.288 V); there (clock low 328 ps) Y crossed at least 232 ps before each CLK edge, Q missed an edge, against a read 646 ps after the edge; the same period passes with the bit centred at Y (A's edges earlier by the stage delay): the limit is the stage delay A to Y plus the flop's setup inside half a period, not the flop's clocking.

tests/test_maxclock.py (heavy) compares the tt figures with a fresh run and re-simulates each tap in a deck of its own one period above the shortest passing period and one below the first failing one.

Kit LVS of the extracted kit cells against the kit CDL (run_lvs.py, deep mode, verdict from the log and the cross-reference): sg13g2_buf_1 match, sg13g2_dfrbp_1 match.

<!-- maxclock:end -->
