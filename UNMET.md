# Not yet built or met

Every cell, row, proof, figure and fault of the specification that is not yet
built or met, each with its reason.  CI prints this file on every run.  No
release is cut while it holds a row.

## Cells (the specification, "First release" and "After those")

| item | reason |
|---|---|
| irt_rbias (replica-bias generator) and its DC test | not built yet: the first issue builds the spine on irt_dly_1 only |
| irt_dly_2 | not built yet: `cells.dly(drive=2)` raises; only drive 1 is drawn |
| irt_sati_1 (threshold-inverter sampler) | not built yet |
| irt_tdctap_1 (delay stage plus sampling flop) | not built yet |
| irt_bbpd_1 (bang-bang phase detector) | not built yet |
| irt_dly_4 and a Vernier tap pair | not built yet |
| irt_pfd_1 (tri-state PFD with reset) | not built yet |
| irt_dcostg_1, irt_dcostg_2 (ring stages with enable) | not built yet |
| irt_dcocap_1 (binary-weighted MOS load bank) | not built yet |
| irt_bubble_1 (thermometer bubble corrector) | not built yet |
| bias feed, bias decap, bias tie and fill cells | not built yet; the block takes BIAS straight from a top-level pin |
| npn13G2 wired-OR hit detector (next release) | not built: next release |

## Proofs and figures

| item | reason |
|---|---|
| DC test: sampler threshold within a stated tolerance of the swing midpoint at tt, ss, -40 C and 125 C, with the open-loop spread | needs irt_rbias and irt_sati_1 |
| DCO maximum frequency beside an sg13g2_inv_1 ring; `irtick sweep` | needs irt_dcostg_1; the `sweep` command does not exist yet |
| fastest clock at which irt_tdctap_1 samples correctly after extraction, beside a tap on sg13g2_dfrbp_1 | needs irt_tdctap_1 |
| irt_bbpd_1 metastability window | needs irt_bbpd_1 |
| area, delay and power of irt_dly_1 compared with the kit's own cells | not written yet: no comparison report, and each of its figures would need its own independent simulation |
| block that uses every cell of the specification | the block uses irt_dly_1, the only cell built |
| CI within 60 minutes over all cells | only one cell exists; the present suite is timed in the CI log |

## Faults the specification plants

| item | reason |
|---|---|
| replica loop's feedback inputs swapped: the DC test must fail | needs irt_rbias |
| PFD reference and feedback inputs swapped: LVS must fail | needs irt_pfd_1 |
| TDC tap clock and data swapped: LVS must fail | needs irt_tdctap_1 |
