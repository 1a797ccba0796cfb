"""The proofs, one module each, apart from Liberty characterisation
(irtick.char): the DC test of the replica loop (dctest, its start-up and
stability loopstab, its report dcreport), the TDC tap's highest clock (maxclock,
its report maxreport), the tap's costs beside the kit tap (tapcosts), the
longest clock phase of its dynamic flop (dynhold), and irt_sati_1 sampling its
swing with irt_rbias live on BIAS (sampling).  `section` writes a report
section between its markers.

Each proof has two shapes: the full search, run by the command that writes its
report section, and a check at the reported boundary, which the tests call."""
