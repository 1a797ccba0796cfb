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
<!-- maxclock:end -->
